from ..layout.drawing import Drawing
from ..primitives.pair import fingers_for, sequence
from ..layout.row import Finger, stacked, trunks
from .colload import (PORT_REACH, ROW_GAP, TRUNK_PITCH, TRUNK_START, capacitor_row, column_row,
                      load_row, mirror_fingers, shifter_fingers, stack_nets, tail_fingers)

PORTS = ["vdd", "vss", "pix", "ref", "row", "ibias_col", "col_n", "col_out", "vkeep", "tail"]


def bias_fingers(sizes):
    switch, keeper = sizes["row_switch"], sizes["keeper"]
    fingers = mirror_fingers(sizes) + tail_fingers(sizes)
    fingers.append(Finger("n", switch["w"], switch["l"], "row", "tail", "cs"))
    fingers.append(Finger("n", keeper["w"], keeper["l"], "vkeep", "cs", "tail"))
    return fingers + shifter_fingers(sizes)


def pair_fingers(sizes):
    pair, cascode = sizes["pair"], sizes["cascode"]
    order = sequence(pair["fingers"], pair["dummies"], pair["pattern"])
    nets = {"gate_a": "pix", "gate_b": "ref", "drain_a": "d3", "drain_b": "d4",
            "source": "cs"}
    fingers = fingers_for(order, "n", pair["finger_w"], pair["finger_l"], nets, "source")
    # M4c and M3c side by side at one end. Two fingers there keep the tap
    # stripes between the same pairs of fingers as in the pair primitive.
    m4c = Finger("n", cascode["w"], cascode["l"], "row", "col_n", "d4")
    m3c = Finger("n", cascode["w"], cascode["l"], "row", "d3", "col_out")
    return [m4c, m3c] + fingers


def readout_core(sizes, name="readout_core"):
    column = column_row(sizes, 0)
    capacitor = capacitor_row(sizes, column.ring_outer[3] + ROW_GAP)
    _, stack_inner = stack_nets(sizes["gain_setting"]["sink_fingers"])
    bias = stacked(bias_fingers(sizes), "vss", capacitor.ring_outer[3] + ROW_GAP,
                   gate_order=["row", "vkeep", "col_n", "tail_gate", "ibias_col", "vss"],
                   diff_order=["vss", "tail", "cs", "tail_gate", "load_gate", "ibias_col", "gs", "vdd"],
                   links=stack_inner)
    pair = stacked(pair_fingers(sizes), "vss", bias.ring_outer[3] + ROW_GAP,
                   gate_order=["pix", "ref", "cs", "row"],
                   diff_order=["cs", "d3", "d4", "col_out", "col_n"])
    load = load_row(sizes, pair.ring_outer[3] + ROW_GAP)
    rows = [column, capacitor, bias, pair, load]
    drawing = Drawing(name)
    for row in rows:
        row.draw(drawing)
    # TRUNKS
    nets = PORTS + ["cs", "tail_gate", "load_gate", "gs"]
    trunks(drawing, nets, PORTS, TRUNK_START, rows, load.ring_outer[3] + PORT_REACH, TRUNK_PITCH)
    return drawing
