"""Boolean expressions of the cell list: `function` outputs and a `statetable`'s next_state.

Grammar (the cell list's, and Liberty's): names, 0, 1, ! (not), & (and), | (or), parentheses;
! binds tightest, then &, then |.  Used by the block's STUB Liberty and by the tests'
extracted-netlist benches, so both read the cell's logic from its entry, not from code.
"""
import itertools
import re


class LogicError(ValueError):
    """A malformed expression; the message names it and the place."""


_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|()]))")


def _tokens(expr):
    out, pos = [], 0
    expr = str(expr)
    while pos < len(expr):
        if expr[pos:].strip() == "":
            break
        m = _TOK.match(expr, pos)
        if not m or m.end() == pos:
            raise LogicError(f"expression {expr!r}: unexpected {expr[pos:].strip()[:1]!r} at {pos}")
        out.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()
    return out


def parse(expr):
    """-> (evaluate(values: {name: bool}) -> bool, sorted names used)."""
    toks = _tokens(expr)
    names = sorted({t for t in toks if re.match(r"[A-Za-z_]", t)})
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take(t=None):
        nonlocal i
        if i >= len(toks) or (t and toks[i] != t):
            raise LogicError(f"expression {expr!r}: expected {t or 'more'} at token {i}")
        i += 1
        return toks[i - 1]

    def or_():
        terms = [and_()]
        while peek() == "|":
            take("|")
            terms.append(and_())
        return lambda v: any(f(v) for f in terms)

    def and_():
        terms = [unary()]
        while peek() == "&":
            take("&")
            terms.append(unary())
        return lambda v: all(f(v) for f in terms)

    def unary():
        if peek() == "!":
            take("!")
            f = unary()
            return lambda v: not f(v)
        t = take()
        if t == "(":
            f = or_()
            take(")")
            return f
        if t in ("0", "1"):
            return lambda v, b=(t == "1"): b
        if not re.match(r"[A-Za-z_]", t):
            raise LogicError(f"expression {expr!r}: unexpected {t!r}")
        return lambda v, n=t: bool(v[n])

    f = or_()
    if i != len(toks):
        raise LogicError(f"expression {expr!r}: trailing {' '.join(toks[i:])!r}")

    def evaluate(values):
        missing = [n for n in names if n not in values]
        if missing:
            raise LogicError(f"expression {expr!r}: no value for {', '.join(missing)}")
        return f(values)
    return evaluate, names


def vectors(inputs):
    """Every assignment of the inputs, in binary order: [{name: 0|1}]."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def statetable_parts(st):
    """(inputs, state node, next_state evaluate, {output: node}) of a statetable entry."""
    parts = [p.split() for p in str(st["table"]).split(":")]
    if len(parts) != 3 or len(parts[1]) != 1:
        raise LogicError(f"statetable {st['table']!r}: expected 'IN.. : NODE : NODE'")
    ns, _ = parse(st["next_state"])
    return parts[0], parts[1][0], ns, dict(st["output"])


def settle(ns, node, values, q, limit=8):
    """The state the node settles to under input values from state q (None if it oscillates)."""
    for _ in range(limit):
        q2 = int(ns({**values, node: q}))
        if q2 == q:
            return q
        q = q2
    return None
