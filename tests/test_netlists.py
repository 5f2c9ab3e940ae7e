import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
CASES = Path(__file__).resolve().parent / "cases"

FINFET = re.compile(r"(nmos|pmos)_(lvt|rvt|slvt|sram)")
DOT_COMMANDS = {".subckt", ".ends", ".param", ".end"}


def _bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


ZQ = _bus("zq_up", 6) + _bus("zq_dn", 6)
PORTS = {
    "ser_2to1": ["d0", "d1", "clk", "q"],
    "ser_4to1": _bus("d", 4) + _bus("ck", 4) + ["q"],
    "tx_driver": ["d"] + ZQ + ["tx_idle", "pad"],
    "tx_replica": ["d"] + ZQ + ["tx_idle"] + _bus("bal", 6) + ["rep"],
    "rx_preamp": ["line", "rep", "outp", "outn"],
    "rx_slicer": ["inp", "inn", "clk"] + _bus("ofs", 7) + ["q"],
    "rx_demux": ["d", "ck4g", "ck2g"] + _bus("q", 4),
    "clk_rx": ["pad_clk", "ck"],
    "clk_deskew": ["ck"] + _bus("dsk", 6) + ["ckd"],
    "clk_buf": ["ckd", "clk", "clkb"],
    "clk_div": ["ckd", "rst", "ck4g", "ck2g"],
    "pad": ["pad"],
}


# PARSING

def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]
    return line.split(";", 1)[0].rstrip()


def _tokens(text):
    tokens, current, depth = [], "", 0
    for char in text:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def statements(path):
    joined = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = _strip_comment(raw)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number, line))
    return [(number, _tokens(line)) for number, line in joined]


# CHECKS

def _scaled(tokens, scale):
    values = [token.split("=", 1)[1] for token in tokens[3:]
              if re.match(r"(r|c)=", token, re.IGNORECASE)]
    value = values[0] if values else (tokens[3] if len(tokens) > 3 else "")
    return (value.startswith("{") and value.endswith("}")
            and re.search(rf"\b{scale}\b", value) is not None)


def _finfet_faults(where, tokens):
    if len(tokens) < 6:
        return [f"{where}: FinFET line is too short"]
    model = tokens[5].lower()
    if not FINFET.fullmatch(model):
        return [f"{where}: model {tokens[5]} is not an ASAP7 FinFET"]
    faults = []
    params = {key.lower(): value for key, _, value in
              (token.partition("=") for token in tokens[6:])}
    if params.get("l", "").lower() != "20n":
        faults.append(f"{where}: l must be 20n")
    if not re.fullmatch(r"[1-9][0-9]*|\{.+\}", params.get("nfin", "")):
        faults.append(f"{where}: nfin missing or not a positive integer")
    bulk = "vss" if model.startswith("nmos") else "vdd"
    if tokens[4].lower() != bulk:
        faults.append(f"{where}: bulk on {tokens[4]}, expected {bulk}")
    return faults


def netlist_faults(path, lane=False):
    path = Path(path)
    allowed = "xcr" if lane else "ncrx"
    faults, subcircuits, finfets, inside = [], {}, 0, False
    for number, tokens in statements(path):
        where = f"{path.name}:{number} {tokens[0]}"
        word = tokens[0].lower()

        # Control lines
        if word.startswith("."):
            if word not in DOT_COMMANDS:
                faults.append(f"{where}: command not allowed in a circuit file")
            elif word == ".subckt":
                if len(tokens) < 2:
                    faults.append(f"{where}: subcircuit without a name")
                    continue
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
                subcircuits[tokens[1].lower()] = ports
                inside = True
            elif word == ".ends":
                inside = False
            continue

        # Elements
        if not inside and not lane:
            faults.append(f"{where}: element outside a subcircuit")
        if word[0] not in allowed:
            faults.append(f"{where}: element type {word[0].upper()} not allowed")
            continue
        if word[0] == "n":
            problems = _finfet_faults(where, tokens)
            faults += problems
            finfets += not problems
        elif word[0] == "r" and not _scaled(tokens, "res_scale"):
            faults.append(f"{where}: resistor value not written with res_scale")
        elif word[0] == "c" and not _scaled(tokens, "cap_scale"):
            faults.append(f"{where}: capacitor value not written with cap_scale")

    # Naming and ports
    stem = path.stem.lower()
    if stem not in subcircuits:
        faults.append(f"{path.name}: no subcircuit named {stem}")
    for name in subcircuits:
        if name != stem and not name.startswith(stem + "_"):
            faults.append(f"{path.name}: helper subcircuit {name} lacks the prefix {stem}_")
    if stem in PORTS and stem in subcircuits:
        expected = PORTS[stem] + ["vdd", "vss"]
        if subcircuits[stem] != expected:
            faults.append(f"{path.name}: ports {' '.join(subcircuits[stem])}, "
                          f"expected {' '.join(expected)}")
    if not lane and finfets == 0:
        faults.append(f"{path.name}: no ASAP7 FinFET")
    return faults


# ANALOG FILES

BLOCKS = sorted(path for path in ANALOG.glob("*.sp") if path.name != "lane.sp")
LANE = sorted(ANALOG.glob("lane.sp"))


def test_analog_has_blocks():
    assert BLOCKS, f"no block netlists in {ANALOG}"


@pytest.mark.parametrize("path", BLOCKS, ids=[path.name for path in BLOCKS])
def test_block(path):
    faults = netlist_faults(path)
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("path", LANE, ids=[path.name for path in LANE])
def test_lane(path):
    faults = netlist_faults(path, lane=True)
    assert not faults, "\n".join(faults)


# PLANTED CASES

def test_clean_block_passes():
    assert netlist_faults(CASES / "netlist_good.sp") == []


def test_behavioural_source_rejected():
    faults = netlist_faults(CASES / "netlist_bsource.sp")
    assert len(faults) == 1 and "b1" in faults[0] and "type B" in faults[0]


def test_plain_capacitor_rejected():
    faults = netlist_faults(CASES / "netlist_plain_cap.sp")
    assert len(faults) == 1 and "c1" in faults[0] and "cap_scale" in faults[0]


def test_clean_lane_passes():
    assert netlist_faults(CASES / "lane_good.sp", lane=True) == []


def test_lane_with_device_rejected():
    faults = netlist_faults(CASES / "lane_with_device.sp", lane=True)
    assert len(faults) == 2
    assert "Nmn1" in faults[0] and "vsense" in faults[1]


def test_wrong_ports_rejected(tmp_path):
    block = tmp_path / "clk_buf.sp"
    block.write_text(".subckt clk_buf ckd clkb clk vdd vss\n"
                     "Nmn1 clk ckd vss vss nmos_lvt l=20n nfin=2 $ pull-down\n.ends\n")
    faults = netlist_faults(block)
    assert len(faults) == 1 and "ports" in faults[0]


# RECEIVER WIRE LOADS

def receiver_wire_faults(text):
    """Wire capacitors on the preamp's or the slicers' inputs in a lane netlist that the
    doubled-wire rows can't reach through rx_wire_scale."""
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    inputs = set()
    for tokens in lines:
        if tokens and tokens[0].lower() in ("xpreamp", "xslicer_a", "xslicer_b"):
            inputs.update(tokens[1:3])
    if len(inputs) != 4:
        return [f"found receiver inputs {sorted(inputs)}, not line, rep, rx_p and rx_n"]
    return [tokens[0] for tokens in lines
            if tokens and tokens[0][0].lower() == "c" and inputs & set(tokens[1:3])
            and "rx_wire_scale" not in " ".join(tokens[3:])]


def test_lane_receiver_wires_follow_rx_wire_scale():
    assert receiver_wire_faults((ANALOG / "lane.sp").read_text()) == []


def test_receiver_wire_without_rx_wire_scale_rejected():
    text = (ANALOG / "lane.sp").read_text().replace(
        "cw_rep rep vss {1f*cap_scale*rx_wire_scale}", "cw_rep rep vss {1f*cap_scale}")
    assert receiver_wire_faults(text) == ["cw_rep"]
