"""Two builds from the same source are byte-identical: every cell's GDS (no timestamps),
the LEF, the DRC contexts and the merged block GDS, each built twice into two folders and
compared byte for byte.  A GDS written with timestamps must differ (the check can fail).
Liberty: characterised in char/ (its own test of determinism); not rebuilt here, because
a characterisation of every cell at both corners takes minutes."""
import filecmp
import os
import time

import klayout.db as db
import pytest

from flow import arrays, common
from generators import build_cells
from generators import lef as lefgen

CELLS = common.library()


def _build_twice(tmp_path):
    outs = []
    for k in ("a", "b"):
        out = tmp_path / k
        build_cells.build(None, out / "gds")
        outs.append(out)
        time.sleep(1.1)        # a timestamp, if one were written, would differ
    return outs


def test_cells_lef_and_contexts_build_byte_identical(tmp_path):
    a, b = _build_twice(tmp_path)
    for cell in CELLS:
        fa, fb = a / "gds" / f"{cell}.gds", b / "gds" / f"{cell}.gds"
        assert fa.is_file() and fb.is_file(), f"{cell}: not built"
        assert filecmp.cmp(fa, fb, shallow=False), f"{cell}: two builds differ"
    for out in (a, b):
        text = lefgen.render(out / "gds")
        (out / "yarcs.lef").write_text(text)
        for kind in ("row", "array"):
            arrays.build(kind, out / "ctx", out / "gds", cells=CELLS)
    assert filecmp.cmp(a / "yarcs.lef", b / "yarcs.lef", shallow=False), "LEF differs"
    for kind in ("row", "array"):
        for ext in ("gds", "json"):
            assert filecmp.cmp(a / "ctx" / f"ctx_{kind}.{ext}", b / "ctx" / f"ctx_{kind}.{ext}", shallow=False), \
                f"DRC context {kind} ({ext}) differs"


def test_a_timestamped_gds_would_be_caught(tmp_path):
    """The edge of the check: the same layout written with timestamps a second apart differs."""
    src = common.cell_gds(next(iter(CELLS)))
    files = []
    for k in ("a", "b"):
        ly = db.Layout()
        ly.read(str(src))
        opt = db.SaveLayoutOptions()
        opt.gds2_write_timestamps = True
        p = tmp_path / f"{k}.gds"
        ly.write(str(p), opt)
        files.append(p)
        time.sleep(1.1)
    assert not filecmp.cmp(*files, shallow=False)


def test_block_merge_is_byte_identical(tmp_path):
    """The routed block's DEF merged twice with the cells' GDS gives the same bytes."""
    from block import merge_gds, signoff
    d = common.BUILD / "block" / "block.def"
    assert d.is_file(), f"{d} missing: run `make block`"
    outs = []
    for k in ("a", "b"):
        out = tmp_path / f"{k}.gds"
        merge_gds.merge(d, signoff.tech_lef(), common.REPO / "lib/lef/yarcs.lef", common.GDS_DIR,
                        out, signoff.TOP)
        outs.append(out)
        time.sleep(1.1)
    assert filecmp.cmp(*outs, shallow=False), "two merges of the block differ"


def test_second_make_all_runs_no_step():
    """`make all` twice: the second finds every product up to date (make -n lists no
    recipe that runs a step; the tool check is the only phony part and prints only)."""
    import subprocess
    proc = subprocess.run(["make", "-n", "all"], cwd=common.REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    steps = [l for l in proc.stdout.splitlines()
             if ".venv/bin/python" in l or l.startswith(("touch", "time ", "cp ", "mv "))]
    assert not steps, "a second `make all` would run again:\n" + "\n".join(steps[:20])
