"""The sign-off numbers of spec.yaml and block/blocks.yaml pinned (tests/cases/spec_pins.yaml:
key, value, the direction that loosens it, where it comes from, and where the kit states it,
the kit's own files read at run time).

  - the committed files hold every pinned value;
  - for each pin a planted copy with that one value loosened just past it (one step; a
    list with one element left out; a string another value) fails naming exactly that
    key, and so does a tightened copy (a pin is a pin); a pinned key missing fails naming
    it; a corner left out names each of its keys;
  - a pin the kit states (its Liberty corners, thresholds and max transition, its site,
    its tracks, its RC rule files) equals the kit's statement;
  - the table itself: every entry has a source, a direction and a step it can be planted by.
Pure file reads: no tool runs."""
import copy
import json
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

import pytest
import yaml

Failed = pytest.fail.Exception      # raised `from None`: a failure, not a chained traceback
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow.common import KIT_HVL, FlowError, pdk_root  # noqa: E402

PINS_FILE = ROOT / "tests" / "cases" / "spec_pins.yaml"
FILES = ("spec.yaml", "block/blocks.yaml")
DIRECTIONS = ("up", "down", "drop", "any")
MISSING = object()


# ---------------------------------------------------------------- the pin table
def load_pins(path=PINS_FILE):
    """{file: [pin]} of the pin table; a broken table fails naming the entry."""
    try:
        doc = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise Failed(f"{path}: not readable as YAML ({e})", pytrace=False) from None
    if not isinstance(doc, dict) or set(doc) != set(FILES):
        pytest.fail(f"{path}: one section per pinned file {list(FILES)}, got {list(doc or {})}", pytrace=False)
    return doc


PINS = load_pins()
CASES = [(f, p) for f in FILES for p in PINS[f]]
IDS = [f"{f}:{p.get('key')}" for f, p in CASES]


@lru_cache(maxsize=None)
def committed(name):
    path = ROOT / name
    try:
        return yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise Failed(f"{name}: not readable as YAML ({e})", pytrace=False) from None


def lookup(doc, key):
    """The value at a dotted key path, or MISSING."""
    node = doc
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            return MISSING
        node = node[part]
    return node


def _set(doc, key, value):
    """doc with the value at key replaced (MISSING: removed)."""
    *head, last = key.split(".")
    node = doc
    for part in head:
        node = node[part]
    if value is MISSING:
        del node[last]
    else:
        node[last] = value
    return doc


def same(a, b):
    """Equal values: numbers to 1e-12 (an int and its float alike), lists element by
    element; a bool is not a number."""
    if isinstance(a, bool) or isinstance(b, bool):
        return type(a) is type(b) and a == b
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-15)
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(same(x, y) for x, y in zip(a, b))
    return type(a) is type(b) and a == b


def differing(doc, pins):
    """{key: what is wrong} of the pins whose key the document lacks or holds another
    value at (empty: every pin holds)."""
    out = {}
    for p in pins:
        got = lookup(doc, p["key"])
        if got is MISSING:
            out[p["key"]] = f"{p['key']}: missing, pinned {p['value']!r} ({p['source']})"
        elif not same(got, p["value"]):
            out[p["key"]] = (f"{p['key']}: {got!r}, pinned {p['value']!r} (looser: {p['loosen']}; "
                             f"source: {p['source']})")
    return out


def _step(value, step):
    v = value + step
    return v if isinstance(value, int) and isinstance(step, int) else round(v, 12)


def planted(pin):
    """([loosened values], [tightened values]) of one pin: one step past it each way, a
    list with each element left out / with one added, a string another value."""
    v, how = pin["value"], pin["loosen"]
    if isinstance(v, str):
        return [pin["other"]], []
    if isinstance(v, list):
        loose = [v[:i] + v[i + 1:] for i in range(len(v))]
        if "extra" in pin:
            tight = [v + [pin["extra"]]]
        else:
            a, b = sorted(v)[:2]
            tight = [sorted(v + [round((a + b) / 2, 6)])]
        return loose, tight
    s = pin["step"]
    up, down = _step(v, s), _step(v, -s)
    return ([down], [up]) if how == "down" else ([up], [down])


def _pinned_doc(name):
    """The committed file with every pinned value put in: the planted copies test the
    check alone, whatever the committed file holds."""
    doc = copy.deepcopy(committed(name))
    for p in PINS[name]:
        *head, last = p["key"].split(".")
        node = doc
        for part in head:
            node = node.setdefault(part, {})
        node[last] = copy.deepcopy(p["value"])
    return doc


def _planted_doc(name, key, value):
    return _set(_pinned_doc(name), key, value)


# ---------------------------------------------------------------- the table is usable
def test_pin_table_is_complete():
    bad, seen = [], set()
    for name, p in CASES:
        where = f"{rel(PINS_FILE)} {name}: {p.get('key', p)}"
        if not isinstance(p, dict) or not {"key", "value", "loosen", "source"} <= set(p):
            bad.append(f"{where}: needs key, value, loosen and source")
            continue
        if (name, p["key"]) in seen:
            bad.append(f"{where}: pinned twice")
        seen.add((name, p["key"]))
        if p["loosen"] not in DIRECTIONS:
            bad.append(f"{where}: loosen {p['loosen']!r} is none of {DIRECTIONS}")
        if not str(p["source"]).strip():
            bad.append(f"{where}: no source")
        v = p["value"]
        if isinstance(v, bool):
            bad.append(f"{where}: a bool is not a sign-off number")
        elif isinstance(v, (int, float)):
            s = p.get("step")
            if p["loosen"] not in ("up", "down", "any") or not isinstance(s, (int, float)) or s <= 0:
                bad.append(f"{where}: a number needs loosen up/down/any and a step > 0, got {p['loosen']}, {s!r}")
            elif v and s >= abs(v):
                bad.append(f"{where}: step {s} is not one step of {v}")
        elif isinstance(v, str):
            if p["loosen"] != "any" or p.get("other") in (None, v):
                bad.append(f"{where}: a string needs loosen any and another value `other`")
        elif isinstance(v, list):
            if p["loosen"] != "drop" or len(v) < 2:
                bad.append(f"{where}: a list needs loosen drop and two elements or more")
            elif not all(isinstance(x, (int, float)) for x in v) and p.get("extra") in (None, *v):
                bad.append(f"{where}: a list of names needs an element `extra` to add")
        else:
            bad.append(f"{where}: value {v!r} is no number, string or list")
    assert not bad, "the pin table:\n  " + "\n  ".join(bad)


def rel(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------- the committed files
@pytest.mark.parametrize("name", FILES)
def test_committed_file_holds_every_pin(name):
    bad = differing(committed(name), PINS[name])
    if bad:
        pytest.fail(f"{name}: sign-off values differ from their pins ({rel(PINS_FILE)}):\n  " +
                    "\n  ".join(bad.values()), pytrace=False)


# ---------------------------------------------------------------- planted copies
def _judge(name, pin, values, kind):
    """Each planted copy must fail naming exactly the pin's key."""
    wrong = []
    for value in values:
        got = differing(_planted_doc(name, pin["key"], value), PINS[name])
        if set(got) != {pin["key"]}:
            wrong.append(f"{name} {pin['key']} {kind} to {value!r}: the check names {sorted(got) or 'nothing'}")
    return wrong


@pytest.mark.parametrize("name,pin", CASES, ids=IDS)
def test_loosened_copy_fails_naming_the_key(name, pin):
    loose, _ = planted(pin)
    assert loose, f"{name} {pin['key']}: no loosened copy to plant"
    wrong = _judge(name, pin, loose, "loosened")
    assert not wrong, "\n".join(wrong)


TIGHT = [(f, p) for f, p in CASES if planted(p)[1]]


@pytest.mark.parametrize("name,pin", TIGHT, ids=[f"{f}:{p['key']}" for f, p in TIGHT])
def test_tightened_copy_fails_naming_the_key(name, pin):
    wrong = _judge(name, pin, planted(pin)[1], "tightened")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("name,pin", CASES, ids=IDS)
def test_missing_key_fails_naming_it(name, pin):
    got = differing(_planted_doc(name, pin["key"], MISSING), PINS[name])
    assert set(got) == {pin["key"]} and "missing" in got[pin["key"]], \
        f"{name} without {pin['key']}: the check names {sorted(got) or 'nothing'}"


def test_dropped_corner_names_each_of_its_keys():
    spec = _pinned_doc("spec.yaml")
    del spec["corners"]["ss_100C_3v00"]
    want = {p["key"] for p in PINS["spec.yaml"] if p["key"].startswith("corners.ss_100C_3v00.")}
    got = differing(spec, PINS["spec.yaml"])
    assert len(want) == 5 and set(got) == want, f"spec.yaml without corner ss_100C_3v00: the check names {sorted(got)}"


@pytest.mark.parametrize("value,passes", [(1.2, False), (1.49, False), (1.51, False), (1.5, True)])
def test_keeper_min_margin_pinned(value, passes):
    """keeper_margin.min_margin 1.2 passes every keeper test (the drawn cell's margin is
    1.65): the pin is what catches it, naming the key and its source."""
    got = differing(_planted_doc("spec.yaml", "keeper_margin.min_margin", value), PINS["spec.yaml"])
    if passes:
        assert not got, f"keeper_margin.min_margin {value}: {got}"
    else:
        assert list(got) == ["keeper_margin.min_margin"] and \
            "keeper may grow 50 %" in got["keeper_margin.min_margin"], \
            f"keeper_margin.min_margin {value}: the check names {got}"


# ---------------------------------------------------------------- the kit's own statement
def _kit_fail(msg):
    pytest.fail(msg, pytrace=False)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise Failed(f"nokit: {path} not readable ({e.strerror})", pytrace=False) from None


@lru_cache(maxsize=None)
def kit_corner(corner):
    """{voltage, temperature} of the kit's Liberty corner (its .lib header or .lib.json)."""
    base = KIT_HVL / "timing" / f"sky130_fd_sc_hvl__{corner}"
    lib, js = base.with_name(base.name + ".lib"), base.with_name(base.name + ".lib.json")
    if lib.is_file():
        with open(lib) as fh:
            head = "".join(next(fh, "") for _ in range(200))
        m = re.search(rf'operating_conditions\s*\(\s*"{re.escape(corner)}"\s*\)\s*\{{([^}}]*)\}}', head)
        if not m:
            _kit_fail(f"{lib}: no operating_conditions (\"{corner}\") in its header")
        vals = dict(re.findall(r"(\w+)\s*:\s*([-\d.eE+]+)\s*;", m.group(1)))
        return {k: float(vals[k]) for k in ("voltage", "temperature") if k in vals}, lib
    if js.is_file():
        try:
            oc = json.loads(_read(js)).get(f"operating_conditions,{corner}")
        except json.JSONDecodeError as e:
            raise Failed(f"{js}: not JSON ({e})", pytrace=False) from None
        if not isinstance(oc, dict):
            _kit_fail(f"{js}: no operating_conditions,{corner}")
        return {k: float(oc[k]) for k in ("voltage", "temperature") if k in oc}, js
    _kit_fail(f"nokit: the kit has no Liberty of corner {corner} ({lib} or {js})")


@lru_cache(maxsize=None)
def kit_common():
    path = KIT_HVL / "timing" / "sky130_fd_sc_hvl__common.lib.json"
    try:
        return json.loads(_read(path)), path
    except json.JSONDecodeError as e:
        raise Failed(f"{path}: not JSON ({e})", pytrace=False) from None


@lru_cache(maxsize=None)
def kit_site(site):
    path = KIT_HVL / "tech" / "sky130_fd_sc_hvl.tlef"
    m = re.search(rf"^SITE\s+{re.escape(site)}\b(.*?)^END\s+{re.escape(site)}", _read(path), re.S | re.M)
    size = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not size:
        _kit_fail(f"{path}: no SITE {site} with a SIZE")
    return {"width": float(size.group(1)), "height": float(size.group(2))}, path


@lru_cache(maxsize=None)
def kit_tracks(layer):
    """{offset, pitch} of a layer's tracks in the kit's hvl tracks.info: the Y tracks of a
    horizontal layer (met1), the X tracks of a vertical one (li1 pins)."""
    try:
        path = pdk_root() / "libs.tech" / "openlane" / "sky130_fd_sc_hvl" / "tracks.info"
    except FlowError as e:
        raise Failed(str(e), pytrace=False) from None
    axis = "Y" if layer == "met1" else "X"
    for line in _read(path).splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == layer and w[1] == axis:
            return {"offset": float(w[2]), "pitch": float(w[3])}, path
    _kit_fail(f"{path}: no {layer} {axis} tracks")


def kit_value(kit, value):
    """(the kit's statement of a pin, the file it was read from)."""
    if "corner" in kit:
        vals, path = kit_corner(kit["corner"])
        if kit["attr"] not in vals:
            _kit_fail(f"{path}: corner {kit['corner']} states no {kit['attr']}")
        return vals[kit["attr"]], path
    if "common" in kit:
        doc, path = kit_common()
        if kit["common"] not in doc:
            _kit_fail(f"{path}: no {kit['common']}")
        return doc[kit["common"]], path
    if "site" in kit and "tracks" not in kit:
        vals, path = kit_site(kit["site"])
        return vals[kit["attr"]], path
    if "tracks" in kit:
        vals, path = kit_tracks(kit["tracks"])
        if kit["attr"] == "count":
            height, tlef = kit_site(kit["site"])
            return round(height["height"] / vals["pitch"], 6), f"{tlef} site height / {path} pitch"
        return vals[kit["attr"]], path
    if "pdk_file" in kit:
        try:
            root = pdk_root().parent
        except FlowError as e:
            raise Failed(str(e), pytrace=False) from None
        path = root / value
        if not path.is_file():
            return f"no file {path}", path
        if f".{kit['pdk_file']}." not in path.name:
            return f"the rules of another RC than {kit['pdk_file']}", path
        return value, path
    _kit_fail(f"{rel(PINS_FILE)}: kit reference {kit} is none the test reads")


def kit_mismatch(name, pin):
    """None when the pin equals the kit's statement, else the message naming both."""
    got, path = kit_value(pin["kit"], pin["value"])
    num = isinstance(pin["value"], (int, float))
    if same(float(got) if num else got, float(pin["value"]) if num else pin["value"]):
        return None
    return f"{name} {pin['key']}: pinned {pin['value']!r}, the kit states {got!r} ({path})"


KIT = [(f, p) for f, p in CASES if "kit" in p]
KIT_IDS = [f"{f}:{p['key']}" for f, p in KIT]


@pytest.mark.parametrize("name,pin", KIT, ids=KIT_IDS)
def test_pin_equals_the_kit(name, pin):
    msg = kit_mismatch(name, pin)
    if msg:
        pytest.fail(msg, pytrace=False)


@pytest.mark.parametrize("name,pin", KIT, ids=KIT_IDS)
def test_pin_moved_off_the_kit_fails(name, pin):
    """A pin table moved one step (or to its other value) disagrees with the kit, named."""
    for value in planted(pin)[0] + planted(pin)[1]:
        msg = kit_mismatch(name, {**pin, "value": value})
        assert msg and pin["key"] in msg, f"{name} {pin['key']} pinned at {value!r}: the kit check passed"


def test_kit_reader_sees_a_wrong_corner():
    """The reader is not vacuous: a corner the kit lacks fails naming it."""
    with pytest.raises(pytest.fail.Exception, match=r"nokit: the kit has no Liberty of corner nokit_025C_3v30"):
        kit_corner("nokit_025C_3v30")
    vals, _ = kit_corner("ss_100C_3v00")
    assert vals == {"voltage": 3.0, "temperature": 100.0}, f"the kit's ss_100C_3v00 reads {vals}"
