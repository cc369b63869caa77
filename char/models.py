"""The kit's SPICE model library trimmed to the devices the benches simulate.

ngspice spends most of a short run reading $PDK_ROOT/<PDK>/libs.tech/combined/
sky130.lib.spice: every section includes continuous/models_fet.spice (2 MB, every
device of the kit).  This writes build/models/sky130_g5v0d10v5.lib.spice: the kit's
`.lib` sections that spec.yaml names (its corners' and the keeper margin's models) with
every kit file inlined, each `.subckt` block kept only when it defines a device of
DEVICES (the cells' CDL and the kit cells the benches extract use no other), and
every `.param` / `.option` line kept.  Top-level `.model` cards (other devices' binned
models) are dropped: a device of ours that needed one would stop ngspice with an
unknown model, never give a quiet wrong figure.  tests/test_models.py shows the
trimmed library gives the same numbers as the kit's, to the printed digit.

Made at set-up (`make models`), never committed; model_lib() in char/common.py names it
and makes it when it is missing or older than the kit file it was cut from.

  .venv/bin/python -m char.models [--out build/models/sky130_g5v0d10v5.lib.spice]
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "models" / "sky130_g5v0d10v5.lib.spice"
SPEC = ROOT / "spec.yaml"
# the two devices every cell of ours draws, and the poly resistor of the kit's conb_1
# (the kit ring beside ours, block/ringsim/): the only devices any bench simulates
DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_generic_po")


class ModelError(RuntimeError):
    """The kit's model library is missing or not of the expected form; names the file."""


def kit_lib():
    """The kit's combined library (much faster to load than libs.tech/ngspice's)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("nokit: PDK_ROOT is not set (need $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice)")
    p = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.exists():
        raise ModelError(f"nokit: kit model library {p} missing")
    return p


def _logical_lines(path):
    """Lines of a SPICE file with `+` continuations joined to their card (comments dropped)."""
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise ModelError(f"{path}: included by the kit's model library, missing") from None
    out = []
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += "\n" + line
        else:
            out.append(line)
    return out


def _include_path(card, base):
    m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', card, re.I)
    return (Path(base) / m.group(1)).resolve() if m else None


def _trim(path, keep):
    """The cards of `path` and of the files it includes, inlined: .subckt blocks of `keep`
    only, top-level .model cards dropped, everything else (params, options) kept."""
    out, skip, depth = [], False, 0
    for card in _logical_lines(path):
        head = card.split(None, 2)
        word = head[0].lower()
        if word == ".subckt":
            depth += 1
            if depth == 1:
                skip = len(head) < 2 or head[1] not in keep
        if word == ".include" and not skip:
            inc = _include_path(card, Path(path).parent)
            if inc is None:
                raise ModelError(f"{path}: cannot read the include card {card.strip()!r}")
            out += _trim(inc, keep)
        elif not skip and not (depth == 0 and word == ".model"):
            out.append(card)
        if word == ".ends":
            depth = max(0, depth - 1)
            if depth == 0:
                skip = False
    return out


def sections(lib):
    """{section: [cards]} of the kit library's `.lib NAME` ... `.endl` blocks."""
    out, cur = {}, None
    for card in _logical_lines(lib):
        tok = card.split()
        if tok[0].lower() == ".lib" and len(tok) == 2:
            cur = tok[1]
            out[cur] = []
        elif tok[0].lower() == ".endl":
            cur = None
        elif cur is not None:
            out[cur].append(card)
    if not out:
        raise ModelError(f"{lib}: no .lib sections")
    return out


def render(lib=None, devices=DEVICES, only=None):
    """Text of the trimmed library: every section of `lib` (or `only` those) with the
    kit files inlined and trimmed to `devices`."""
    lib = Path(lib or kit_lib())
    keep = set(devices)
    parts = [f"* {lib} trimmed to {', '.join(devices)} by char/models.py (never committed)"]
    found = set()
    for name, cards in sections(lib).items():
        if only and name not in only:
            continue
        body = []
        for card in cards:
            inc = _include_path(card, lib.parent) if card.split()[0].lower() == ".include" else None
            body += _trim(inc, keep) if inc else [card]
        found |= {b.split()[1] for b in body if b.split()[0].lower() == ".subckt"}
        parts += [f".lib {name}", *body, f".endl {name}"]
    missing = keep - found
    if only and set(only) - set(sections(lib)):
        raise ModelError(f"{lib}: no .lib section {sorted(set(only) - set(sections(lib)))}")
    if missing:
        raise ModelError(f"{lib}: no .subckt of {sorted(missing)} in any section")
    return "\n".join(parts) + "\n"


def spec_sections(spec_path=SPEC):
    """The kit sections the project simulates: every corner's models and the keeper
    margin's (spec.yaml)."""
    import yaml
    try:
        spec = yaml.safe_load(Path(spec_path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{spec_path}: spec file missing") from None
    try:
        names = {str(c["models"]) for c in spec["corners"].values()}
    except (KeyError, TypeError, AttributeError):
        raise ModelError(f"{spec_path}: corners.<name>.models missing") from None
    names |= {str(m) for m in (spec.get("keeper_margin") or {}).get("models") or []}
    return sorted(names)


def _header(lib, names):
    return f"* sections: {' '.join(names)}; cut from {lib}"


def ensure(out=OUT, names=None):
    """The trimmed library of `names` (default spec_sections()), (re)written when missing,
    older than the kit's library file, the trimmer or spec.yaml, or holding other sections;
    written to a temp name and renamed (parallel runs never read half a file)."""
    out = Path(out)
    lib = kit_lib()
    names = sorted(names or spec_sections())
    head = _header(lib, names)
    if out.exists() and out.stat().st_mtime >= max(lib.stat().st_mtime, Path(__file__).stat().st_mtime,
                                                   SPEC.stat().st_mtime):
        with open(out) as fh:
            fh.readline()
            if fh.readline().rstrip("\n") == head:
                return out
    text = render(lib, only=set(names))
    first, rest = text.split("\n", 1)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    tmp.write_text(f"{first}\n{head}\n{rest}")
    tmp.replace(out)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        print(ensure(a.out))
    except ModelError as e:
        print(f"char.models: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
