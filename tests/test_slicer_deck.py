from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "rx_slicer.sp"


def input_wire_faults(text):
    """Capacitors on a slicer's inputs in the rx_slicer unit deck, or on a node that a 0 V
    source joins to them, that a run at doubled wire loads can't reach through rx_wire_scale."""
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    lines = [tokens for tokens in lines if tokens and not tokens[0].startswith(("*", "+", "."))]
    nodes = set()
    for tokens in lines:
        if tokens[0].lower().startswith("x") and tokens[-1] == "rx_slicer":
            nodes.update(tokens[1:3])
    if len(nodes) != 4:
        return [f"found slicer inputs {sorted(nodes)}, not two slicers' two inputs"]

    # current sensors join two nodes into one
    for tokens in lines:
        if tokens[0].lower().startswith("v") and len(tokens) == 4 and tokens[3] == "0":
            if nodes & set(tokens[1:3]):
                nodes.update(tokens[1:3])
    return [tokens[0] for tokens in lines
            if tokens[0].lower().startswith("c") and nodes & set(tokens[1:3])
            and "rx_wire_scale" not in " ".join(tokens[3:])]


def test_slicer_deck_input_wires_follow_rx_wire_scale():
    text = DECK.read_text()
    assert input_wire_faults(text) == []
    assert sum("rx_wire_scale" in line for line in text.splitlines() if line.startswith("cw")) == 4


def test_input_wire_behind_a_current_sensor_without_rx_wire_scale_rejected():
    text = DECK.read_text().replace("cwn inn_drv 0 {1f*cap_scale*rx_wire_scale}",
                                    "cwn inn_drv 0 {1f*cap_scale}")
    assert input_wire_faults(text) == ["cwn"]


def test_trim_slicer_input_wire_without_rx_wire_scale_rejected():
    text = DECK.read_text().replace("cwps inps 0 {1f*cap_scale*rx_wire_scale}", "cwps inps 0 {1f*cap_scale}")
    assert input_wire_faults(text) == ["cwps"]


def test_output_load_is_not_an_input_wire():
    assert input_wire_faults("xdut inp inn clk q vdd 0 rx_slicer\nxtrim a b clk qs vdd 0 rx_slicer\n"
                             "cq q 0 {1f*cap_scale}\n") == []
