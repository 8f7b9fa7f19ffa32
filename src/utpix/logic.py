"""A cell's logic as characterisation sees it: its kind, its truth table (Icarus on the
Verilog model, views/verilog/CELL.v), the Liberty function of each output and the timing
arcs with the side-input states that sensitise them.

Kinds: physical (no ports: fill, tap, decap), tie (outputs only), combinational,
sequential and tristate, recognised from the model; the last two get kind and ports here
and their behaviour from the sizing file (utpix.seq, utpix.tristate)."""
import re
from dataclasses import dataclass, field

from .tech import BUILD, ROOT, UtError
from .verify import expected, ports

KINDS = ("physical", "tie", "combinational", "sequential", "tristate")


@dataclass(frozen=True)
class Arc:
    """Input `pin` to output `out` with the other inputs held at `side` ((name, bit), ...).
    sense: positive_unate (out follows pin) or negative_unate, for this side state."""
    pin: str
    out: str
    side: tuple
    sense: str

    @property
    def when(self):
        return when(dict(self.side))

    @property
    def key(self):
        s = "".join(f"_{n}{b}" for n, b in self.side)
        return f"{self.pin}_{self.out}{s}"


@dataclass
class Model:
    cell: str
    kind: str
    inputs: list
    outputs: list
    table: list = field(default_factory=list)  # table[state] = {out: bit}; state bit i = inputs[i]
    functions: dict = field(default_factory=dict)  # {out: Liberty function}

    def value(self, state, out):
        return self.table[state][out]

    def arcs(self):
        """Every sensitised (pin, out, side state), in input then output order."""
        out = []
        for o in self.outputs:
            for i, pin in enumerate(self.inputs):
                others = [n for n in self.inputs if n != pin]
                for s in range(1 << len(others)):
                    side = tuple((n, (s >> j) & 1) for j, n in enumerate(others))
                    base = state_of(dict(side), self.inputs)
                    v0, v1 = self.value(base, o), self.value(base | (1 << i), o)
                    if v0 != v1:
                        out.append(Arc(pin, o, side, "positive_unate" if v1 else "negative_unate"))
        return out


def state_of(bits, inputs):
    return sum(bits.get(n, 0) << i for i, n in enumerate(inputs))


def when(bits):
    """Liberty condition for input bits, e.g. {'A': 0, 'B': 1} -> '!A&B'."""
    return "&".join(("" if b else "!") + n for n, b in bits.items())


def kind_of(cell, text, inputs, outputs):
    if re.search(r"\b(always|posedge|negedge|reg|initial|primitive)\b", text):
        return "sequential"
    if re.search(r"1'b[zZ]|\b(bufif[01]|notif[01])\b|\binout\b", text):
        return "tristate"
    if not inputs and not outputs:
        return "physical"
    if not inputs:
        return "tie"
    return "combinational"


def model(cell, work=None):
    """The cell's Model. Sequential and tristate cells get kind and ports only."""
    text = (ROOT / "views" / "verilog" / f"{cell}.v").read_text()
    inputs, outputs = ports(cell)
    m = Model(cell, kind_of(cell, text, inputs, outputs), inputs, outputs)
    if m.kind in ("combinational", "tie"):
        states = list(range(1 << len(inputs)))
        m.table = expected(cell, inputs, outputs, states, work or BUILD / "char" / "model" / cell)
        if len(m.table) != len(states):
            raise UtError(f"{cell}: Icarus gave {len(m.table)} rows for {len(states)} input states")
        for o in outputs:
            m.functions[o] = function(text, o, inputs, [row[o] for row in m.table])
    return m


# --- Verilog continuous assignment -> Liberty function -------------------------------
# A small precedence parser for `assign OUT = expr;` with ~ ! & && | || ^ ~^ ^~ ( )
# and 1'b0/1'b1. The result is checked against the Icarus truth table; anything it cannot
# read (or that disagrees) falls back to a sum of products of the truth table.

TOKEN = re.compile(r"\s*(~\^|\^~|&&|\|\||1'b[01]|[A-Za-z_]\w*|[~!&|^()?:])")
BINARY = {"|": 1, "||": 1, "^": 2, "~^": 2, "^~": 2, "&": 3, "&&": 3}  # Verilog precedence


def _tokens(s):
    pos, out = 0, []
    s = s.strip()
    while pos < len(s):
        m = TOKEN.match(s, pos)
        if not m:
            raise ValueError(f"cannot read '{s[pos:]}'")
        out.append(m.group(1))
        pos = m.end()
    return out


def _parse(tokens):
    def unary(i):
        t = tokens[i]
        if t in ("~", "!"):
            e, i = unary(i + 1)
            return ("not", e), i
        if t == "(":
            e, i = cond(i + 1)
            if tokens[i] != ")":
                raise ValueError("unbalanced parentheses")
            return e, i + 1
        if t.startswith("1'b"):
            return ("const", int(t[-1])), i + 1
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            return ("var", t), i + 1
        raise ValueError(f"unexpected '{t}'")

    def expr(i, minp):
        lhs, i = unary(i)
        while i < len(tokens) and tokens[i] in BINARY and BINARY[tokens[i]] > minp:
            op = tokens[i]
            rhs, i = expr(i + 1, BINARY[op])
            lhs = {"|": "or", "||": "or", "&": "and", "&&": "and", "^": "xor"}.get(op, "xnor"), lhs, rhs
        return lhs, i

    def cond(i):
        c, i = expr(i, 0)
        if i < len(tokens) and tokens[i] == "?":
            a, i = cond(i + 1)
            if i >= len(tokens) or tokens[i] != ":":
                raise ValueError("'?' without ':'")
            b, i = cond(i + 1)
            return ("mux", c, a, b), i
        return c, i

    e, i = cond(0)
    if i != len(tokens):
        raise ValueError("trailing tokens")
    return e


def _eval(e, bits):
    op = e[0]
    if op == "var":
        return bits[e[1]]
    if op == "const":
        return e[1]
    if op == "not":
        return 1 - _eval(e[1], bits)
    if op == "mux":
        return _eval(e[2], bits) if _eval(e[1], bits) else _eval(e[3], bits)
    a, b = _eval(e[1], bits), _eval(e[2], bits)
    return {"and": a & b, "or": a | b, "xor": a ^ b, "xnor": 1 - (a ^ b)}[op]


def _liberty(e, top=True):
    op = e[0]
    if op == "var":
        return e[1]
    if op == "const":
        return str(e[1])
    if op == "not":
        inner = _liberty(e[1], top=False)
        return "!" + inner
    if op == "mux":
        c = _liberty(e[1], False)
        s = f"({c}&{_liberty(e[2], False)})|(!{c}&{_liberty(e[3], False)})"
        return s if top else f"({s})"
    sym = {"and": "&", "or": "|", "xor": "^"}.get(op)
    s = (f"{_liberty(e[1], False)}{sym}{_liberty(e[2], False)}" if sym
         else f"!({_liberty(e[1], False)}^{_liberty(e[2], False)})")
    return s if top or not sym else f"({s})"


def sop(inputs, column):
    """Sum of products of a truth-table column (bit i of the row index = inputs[i])."""
    if all(column):
        return "1"
    if not any(column):
        return "0"
    terms = [when({n: (r >> i) & 1 for i, n in enumerate(inputs)}) for r, v in enumerate(column) if v]
    return "|".join(f"({t})" if len(terms) > 1 and "&" in t else t for t in terms)


def function(text, out, inputs, column):
    m = re.search(rf"\bassign\s+{re.escape(out)}\s*=\s*([^;]+);", text)
    if m:
        try:
            e = _parse(_tokens(m.group(1)))
            if all(_eval(e, {n: (r >> i) & 1 for i, n in enumerate(inputs)}) == v for r, v in enumerate(column)):
                return _liberty(e)
        except (ValueError, KeyError, IndexError):
            pass
    return sop(inputs, column)
