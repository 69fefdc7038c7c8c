import ast
import operator
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "rtl" / "alcove_seq.sv"
TESTBENCH = CASES / "seq_wake_edges_tb.sv"
EDGES_INCLUDE = ROOT / "benches" / "wake_edges.inc"
DECKS = ["benches/cta1_loop.sp", "benches/cta1_leak.sp", "benches/model/cta1.sp"]

CYCLE_S = 625e-9       # 1.6 MHz
VDD = 1.8              # a corner parameter, only to tell high from low
TOLERANCE = 0.05       # cycles

# deck source: sequencer output, and whether the source is its complement
SOURCES = {
    "venb": ("en_a", True),
    "vrst": ("rst", False),
    "vrstb": ("rst", True),
    "vhold": ("ha", False),
    "vsa": ("sa", False),
    "vser": ("ds", False),
    "vserb": ("ds", True),
    "vpar": ("dp", False),
    "vclr": ("dr", False),
}
REQUIRED = ["venb", "vrst", "vrstb", "vhold"]

# Sources that must follow the sequencer from E0 on. The others may start in
# another state to give the bench a defined start, and hold their last state
# longer, but every edge they make must be one of the sequencer's.
EXACT = ["venb", "vrst", "vrstb"]
PREFIX = ["vhold"]

FALLING_EDGE_OUTPUTS = {"sa"}   # loaded on the falling edge of CLK


class EdgeError(Exception):
    pass


def deck_text(deck):
    """A deck's text with the project's own includes written out in place, wake_edges.inc
    aside: the model's CTA1 run keeps its control sources in an include."""
    lines = []
    for line in (ROOT / deck).read_text().splitlines():
        match = re.fullmatch(r'\.include\s+"?(?:@ROOT@|\$ROOT)/(benches/[^"\s]+)"?\s*', line.strip())
        if match and match.group(1) != "benches/wake_edges.inc":
            lines += (ROOT / match.group(1)).read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# RTL

def rtl_transitions(work):
    """Each output's changes from E0 as (edge, level), read from Icarus."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise EdgeError("Icarus Verilog (iverilog, vvp) is not on PATH")
    for path in (DESIGN, TESTBENCH):
        if not path.is_file():
            raise EdgeError(f"{path} is missing")

    image = work / "wake_edges.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-s", "alcove_seq_wake_edges_tb", "-o", str(image),
                               str(DESIGN), str(TESTBENCH)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    if compiled.returncode != 0:
        raise EdgeError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, cwd=work)
    if run.returncode != 0:
        raise EdgeError(f"vvp ended with exit {run.returncode}")
    return read_rtl_output(run.stdout)


def read_rtl_output(text):
    rows = []
    count = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"E(\d+)((?: \w+=[01xz])+)", line)
        if match:
            levels = dict(item.split("=") for item in match.group(2).split())
            rows.append((int(match.group(1)), levels))
            continue
        match = re.fullmatch(r"edges = (\d+)", line)
        if match and count is None:
            count = int(match.group(1))
            continue
        raise EdgeError(f"unexpected line from the testbench: {line!r}")

    if count is None or count != len(rows) or [edge for edge, _ in rows] != list(range(count)):
        raise EdgeError("the testbench did not print every edge from E0 once")
    for edge, levels in rows:
        unknown = [name for name, level in levels.items() if level not in "01"]
        if unknown:
            raise EdgeError(f"E{edge}: {', '.join(unknown)} not known")

    transitions = {}
    for name in rows[0][1]:
        changes = [(0, int(rows[0][1][name]))]
        for edge, levels in rows[1:]:
            level = int(levels[name])
            if level != changes[-1][1]:
                shift = 0.5 if name in FALLING_EDGE_OUTPUTS else 0.0
                changes.append((edge - shift, level))
        transitions[name] = changes
    return transitions


# DECKS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?![\w.])", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, params):
    """A SPICE parameter expression of numbers, parameters, + - * / and brackets."""
    text = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIXES.get((m.group(2) or "").lower(), 1.0)),
                      expression.strip().strip("{}"))

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise EdgeError(f"unknown parameter {node.id} in {expression!r}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise EdgeError(f"cannot read {expression!r}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise EdgeError(f"cannot read {expression!r}") from None
    return value(tree)


def spice_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_params(lines, params):
    for line in lines:
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+)", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = evaluate(match.group(2), params)
    return params


def deck_controls(deck_text, include_text):
    """Parameters and the PWL corners of every control source of a deck."""
    lines = spice_lines(deck_text)
    includes = [line for line in lines if re.match(r"\.include\s", line, re.IGNORECASE)]
    if not any("benches/wake_edges.inc" in line for line in includes):
        raise EdgeError("the deck does not include benches/wake_edges.inc")

    params = read_params(spice_lines(include_text), {"vdd": VDD})
    params = read_params(lines, params)

    controls = {}
    for line in lines:
        name = line.split()[0].lower()
        if name not in SOURCES:
            continue
        match = re.search(r"pwl\s*\((.*)\)", line, re.IGNORECASE)
        if not match:
            raise EdgeError(f"{name} has no PWL")
        values = [evaluate(token, params) for token in re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))]
        if len(values) < 2 or len(values) % 2:
            raise EdgeError(f"{name}: odd PWL")
        controls[name] = list(zip(values[0::2], values[1::2]))
    missing = [name for name in REQUIRED if name not in controls]
    if missing:
        raise EdgeError(f"no {', '.join(missing)} in the deck")
    return params, controls


def pwl_transitions(corners, params, inverted):
    """(edge, level) of a PWL from t = 0: its level there, then the start of each ramp."""
    def level(volts):
        return int((volts > VDD / 2) != inverted)

    changes = [(0, level(corners[0][1]))]
    for (start, before), (_, after) in zip(corners, corners[1:]):
        if level(after) != level(before):
            changes.append(((start - params["t_e0"]) / params["t_cycle"], level(after)))
    return changes


def mismatches(deck_text, include_text, rtl):
    params, controls = deck_controls(deck_text, include_text)
    found = []
    if abs(params["t_cycle"] - CYCLE_S) > 1e-12:
        found.append(f"t_cycle is {params['t_cycle']}, not {CYCLE_S}")

    def same(first, second):
        return first[1] == second[1] and abs(first[0] - second[0]) < TOLERANCE

    for name, corners in controls.items():
        output, inverted = SOURCES[name]
        deck = pwl_transitions(corners, params, inverted)
        reference = rtl[output]
        if name in EXACT:
            ok = len(deck) == len(reference) and all(map(same, deck, reference))
        elif name in PREFIX:
            ok = len(deck) > 1 and all(map(same, deck, reference[:len(deck)]))
        else:
            ok = all(any(same(change, edge) for edge in reference[1:]) for change in deck[1:])
        if not ok:
            found.append(f"{name}: {format_edges(deck)} against {output} {format_edges(reference)}")

    # the first valid window is the last cycle of the first hold
    hold_end = next(edge for edge, level in rtl["ha"] if level == 0 and edge > 0)
    window = (params["t_window"] - params["t_e0"]) / params["t_cycle"]
    read = (params["t_read"] - params["t_e0"]) / params["t_cycle"]
    if abs(window - (hold_end - 1)) > TOLERANCE or not hold_end - 0.2 < read < hold_end:
        found.append(f"the first valid window is read from E{window:g} to E{read:g}, "
                     f"but the first hold ends at E{hold_end:g}")
    return found


def format_edges(changes):
    return " ".join(f"E{edge:g}:{level}" for edge, level in changes)


# TESTS

@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    try:
        return rtl_transitions(tmp_path_factory.mktemp("wake_edges"))
    except EdgeError as error:
        pytest.fail(str(error))


def test_the_rtl_wakes_as_the_benches_assume(rtl):
    assert rtl["en_a"] == [(0, 0), (1, 1)]
    assert rtl["rst"] == [(0, 0), (1, 1), (21, 0)]
    assert rtl["ha"][:3] == [(0, 0), (27, 1), (32, 0)]


@pytest.mark.parametrize("deck", DECKS)
def test_deck_follows_the_sequencer(deck, rtl):
    found = mismatches(deck_text(deck), EDGES_INCLUDE.read_text(), rtl)
    assert not found, "\n".join(found)


def test_reset_one_cycle_late_in_the_include_fails(rtl):
    include = EDGES_INCLUDE.read_text()
    late = re.sub(r"^\.param e_reset_end = 21\b", ".param e_reset_end = 22", include, flags=re.MULTILINE)
    assert late != include
    found = mismatches((ROOT / DECKS[0]).read_text(), late, rtl)
    assert any(line.startswith("vrst:") for line in found)


@pytest.mark.parametrize("deck", DECKS)
def test_reset_one_cycle_early_in_a_deck_fails(deck, rtl):
    text = deck_text(deck)
    early = re.sub(r"^(VRST .*?)\{t_reset_end\} \{vdd\} \{t_reset_end\+t_ramp\} 0\)",
                   r"\1{t_reset_end-t_cycle} {vdd} {t_reset_end-t_cycle+t_ramp} 0)", text, flags=re.MULTILINE)
    assert early != text
    found = mismatches(early, EDGES_INCLUDE.read_text(), rtl)
    assert any(line.startswith("vrst:") for line in found)


def test_hold_closing_before_the_release_fails(rtl):
    text = (ROOT / DECKS[1]).read_text()
    early = re.sub(r"^VHOLD .*$", "VHOLD holds 0 dc {vdd} pwl(0 0 22u 0 22.01u {vdd})", text, flags=re.MULTILINE)
    found = mismatches(early, EDGES_INCLUDE.read_text(), rtl)
    assert any(line.startswith("vhold:") for line in found)


def test_a_deck_without_the_edges_fails(rtl):
    text = (ROOT / DECKS[0]).read_text().replace("$ROOT/benches/wake_edges.inc", "$ROOT/benches/other.inc")
    with pytest.raises(EdgeError):
        mismatches(text, EDGES_INCLUDE.read_text(), rtl)


def test_a_missing_deck_fails(rtl):
    with pytest.raises(OSError):
        mismatches((ROOT / "benches/no_such_deck.sp").read_text(), EDGES_INCLUDE.read_text(), rtl)


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(EdgeError):
        rtl_transitions(tmp_path)


def test_unknown_or_missing_rtl_output_fails():
    with pytest.raises(EdgeError):
        read_rtl_output("E0 en_a=0 rst=0 ha=0\nE1 en_a=1 rst=x ha=0\nedges = 2\n")
    with pytest.raises(EdgeError):
        read_rtl_output("E0 en_a=0 rst=0 ha=0\nE2 en_a=1 rst=1 ha=0\nedges = 2\n")
    with pytest.raises(EdgeError):
        read_rtl_output("E0 en_a=0 rst=0 ha=0\n")


def test_parameter_expressions():
    params = {"t_e0": 375e-9, "t_cycle": 625e-9}
    assert evaluate("{t_e0 + 21*t_cycle}", params) == pytest.approx(13.5e-6)
    assert evaluate("1meg", params) == pytest.approx(1e6)
    assert evaluate("{t_e0 + (24 + 0.5)*t_cycle - 50n}", params) == pytest.approx(15.6375e-6)
    with pytest.raises(EdgeError):
        evaluate("{t_unknown + 1u}", params)
