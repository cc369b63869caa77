"""The Liberty reader's reuse of a parsed text (cells/liberty.py parse): a text read again
gives the same tree; a file rewritten with one figure changed (what every planted Liberty
damage does, often at the same path) is parsed anew and gives the changed figure; the
reuse holds a few texts only."""
from cells import liberty

TEXT = 'library (x) {\n  cell (c) {\n    area : 1.25;\n  }\n}\n'


def area(top):
    return float(top.find("cell", "c")[0].attrs["area"])


def test_same_text_same_tree_changed_file_parsed_anew(tmp_path):
    f = tmp_path / "x.lib"
    f.write_text(TEXT)
    first = liberty.parse(f)
    assert liberty.parse(f) is first and area(first) == 1.25
    f.write_text(TEXT.replace("1.25", "2.5"))            # same path, same length
    again = liberty.parse(f)
    assert again is not first and area(again) == 2.5
    assert area(first) == 1.25                             # the first tree is left as it was


def test_reuse_holds_a_few_texts():
    for k in range(liberty._PARSED_MAX + 3):
        liberty.parse(TEXT.replace("1.25", f"{k + 10}"))
    assert len(liberty._PARSED) == liberty._PARSED_MAX
