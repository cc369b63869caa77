"""A build from the same source is byte-identical to make's: every cell's GDS (no
timestamps), the LEF, the DRC contexts (the row and every group of the abutment array)
and the merged block GDS, each built once afresh and compared byte for byte with make's
product (which make built in another process, at another time); a product older than
any input make lists for it is refused.  A GDS written with timestamps must differ (the
check can fail).  Liberty: characterised in char/ (its own test of determinism); not
rebuilt here, because a characterisation of every cell at every corner takes minutes."""
import filecmp
import os
import shutil
import time

import klayout.db as db
import pytest

from flow import arrays, common
from generators import build_cells
from generators import lef as lefgen
from products import fresh, require_fresh

CELLS = common.library()


def _same(fresh_file, made, what, goal):
    assert fresh_file.is_file(), f"{what}: not built"
    assert filecmp.cmp(fresh_file, made, shallow=False), f"{what}: a fresh build differs from make's {made} " \
                                                        f"(after `make {goal}`)"


def test_cells_lef_and_contexts_build_byte_identical(tmp_path):
    gds = common.GDS_DIR
    fresh([gds / f"{c}.gds" for c in CELLS], "build/gds/.done", "cells")
    lef = common.BUILD / "lef" / "yarcs.lef"
    fresh([lef], "build/lef/.checked", "lef")
    ctx = common.BUILD / "drc" / "ctx"
    kinds = ["row"] + [arrays.group_name(k) for k in range(arrays.group_count(list(CELLS)))]
    fresh([ctx / f"ctx_{k}.{e}" for k in kinds for e in ("gds", "json")], "build/drc/.done", "drc")
    out = tmp_path / "gds"
    build_cells.build(None, out)
    for cell in CELLS:
        _same(out / f"{cell}.gds", gds / f"{cell}.gds", cell, "cells")
    (tmp_path / "yarcs.lef").write_text(lefgen.render(out))
    _same(tmp_path / "yarcs.lef", lef, "LEF", "lef")
    arrays.build("row", tmp_path / "ctx", out, cells=CELLS)
    groups = arrays.build_groups(tmp_path / "ctx", out, cells=CELLS)
    assert [g.stem for g in groups] == [f"ctx_{k}" for k in kinds[1:]]
    for k in kinds:
        for ext in ("gds", "json"):
            _same(tmp_path / "ctx" / f"ctx_{k}.{ext}", ctx / f"ctx_{k}.{ext}", f"DRC context {k} ({ext})", "drc")


def test_a_differing_build_would_be_caught(tmp_path):
    """The edge of the comparison: make's cell GDS with one shape moved by one database
    unit differs; a byte copy of it does not."""
    cell = next(iter(CELLS))
    src = common.cell_gds(cell)
    same = tmp_path / "same.gds"
    shutil.copy(src, same)
    _same(same, src, cell, "cells")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    li = next(i for i in ly.layer_indexes() if not top.shapes(i).is_empty())
    shape = next(iter(top.shapes(li).each()))
    shape.transform(db.Trans(1, 0))
    moved = tmp_path / "moved.gds"
    common.write_gds(ly, moved)
    assert not filecmp.cmp(moved, src, shallow=False)


def test_stale_cell_gds_is_refused(tmp_path):
    """A copy of a cell's GDS older than a copy of its generator fails, naming `make cells`."""
    gds, inp = tmp_path / "cell.gds", tmp_path / "logic.py"
    shutil.copy2(common.cell_gds(next(iter(CELLS))), gds)
    shutil.copy2(common.REPO / "generators" / "logic.py", inp)
    t = inp.stat().st_mtime_ns
    os.utime(gds, ns=(t - 10**9, t - 10**9))
    with pytest.raises(pytest.fail.Exception, match=r"cell.gds: older than its input .*logic.py; run `make cells`"):
        require_fresh([gds], [inp], "cells")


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
    """The routed block's DEF merged afresh with the cells' GDS gives make's bytes."""
    from block import merge_gds, signoff
    d = common.BUILD / "block" / "block.def"
    made = common.BUILD / "block" / "block.gds"
    fresh([d, made], "build/block/.done", "block")
    out = tmp_path / "block.gds"
    merge_gds.merge(d, signoff.tech_lef(), common.REPO / "lib/lef/yarcs.lef", common.GDS_DIR, out, signoff.TOP)
    _same(out, made, "the merged block", "block")


def test_second_make_all_runs_no_step():
    """`make all` twice: the second finds every product up to date (make -n lists no
    recipe that runs a step; the tool check is the only phony part and prints only)."""
    import subprocess
    proc = subprocess.run(["make", "-n", "all"], cwd=common.REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    steps = [l for l in proc.stdout.splitlines()
             if ".venv/bin/python" in l or l.startswith(("touch", "time ", "cp ", "mv "))]
    assert not steps, "a second `make all` would run again:\n" + "\n".join(steps[:20])
