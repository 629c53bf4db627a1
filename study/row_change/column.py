ROWS = 32
EDGE = 100e-9
RELEASE = 50e-6
INTEGRATE_RST = 1.3
# log10 of the detector current in amperes that the signal search spans, in
# the dump state (floating pixels, before the release) and the integrate state
SEARCH = {"floating": (-8.5, -4.5), "integrating": (-14.5, -7.0)}


def row_line(index, period, overlap, selected):
    """PWL of one row line. Row k starts to rise at k * period. With overlap >= 0
    the previous row starts to fall overlap after the next one is up, and with
    overlap < 0 the previous row is down -overlap before the next one rises."""
    if index >= selected:
        return "0"
    points = []
    if index == 0:
        points += [(0, "{vcas}")]
    else:
        start = index * period
        points += [(0, "0"), (start, "0"), (start + EDGE, "{vcas}")]
    if index < selected - 1:
        change = (index + 1) * period
        fall = change + EDGE + overlap if overlap >= 0 else change + overlap - EDGE
        points += [(fall, "{vcas}"), (fall + EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def column(rows, period, overlap, signal_rows=(), extra=0.0):
    """Core on row 0 and 31 pixel_pair rows on one col_out, col_n and tail, each
    with its front end and a detector current on pix."""
    lines = ["Xcore vdd vss pix0 ref0 row0 ibias_col col_n col_out vkeep tail readout_core"]
    for index in range(1, ROWS):
        lines.append(f"Xrow{index} col_out col_n tail pix{index} ref{index} row{index} vkeep vss "
                     "pixel_pair")
    for index in range(ROWS):
        lines.append(f"Xfront{index} pix{index} ref{index} rst rst_ref vant vss front_end")
        if extra:
            lines.append(f"Cextra{index} ref{index} vss {extra:g}")
        if index in signal_rows:
            # Detector current of a signal row, set through the bench nodes
            # detect (sign and enable) and signal (log10 of the current)
            lines.append(f"Bdet{index} pix{index} vss I = v(detect) * pow(10, v(signal)) "
                         f"* {signal_rows[index]:.6g}")
        else:
            lines.append(f"Idet{index} pix{index} vss 0")
        lines.append(f"Vrow{index} row{index} 0 {row_line(index, period, overlap, rows)}")
    return "\n".join(lines)


def settings(rows, period, overlap, mode, signal_rows=(), direction=1, extra=0.0):
    """Text for the @...@ fields of the column decks."""
    rows, period, overlap = int(rows), float(period), float(overlap)
    if not isinstance(signal_rows, dict):
        signal_rows = {row: 1.0 for row in signal_rows}
    if mode == "floating":
        # Dumped until the release, then M1 off and the detector current off
        rst = f"pwl(0 1.8 {RELEASE:g} 1.8 {RELEASE + EDGE:g} 0)"
        detect = f"pwl(0 {direction} {RELEASE:g} {direction} {RELEASE + EDGE:g} 0)"
    elif mode == "integrating":
        rst = f"{INTEGRATE_RST:g}"
        detect = f"{direction}"
    else:
        raise SystemExit(f"mode is floating or integrating, not {mode}")
    probes = ["v(col_out)", "v(col_n)", "v(tail)"]
    probes += [f"v(pix{index}) v(ref{index})" for index in range(rows)]
    return {
        "column": column(rows, period, overlap, signal_rows, extra),
        "rst": rst,
        "detect": detect,
        "stop": f"{rows * period:.6g}",
        "probes": " ".join(probes),
        "low": SEARCH[mode][0],
        "high": SEARCH[mode][1],
    }
