# ==============================================================================
# pwl_sources.py  Piecewise-linear sources for the logic bench generators
# ==============================================================================

SECTION_RULE = "* " + "-" * 76


def level(bit):
    return "{vdd}" if bit else "0"


def logic_points(bits, first_edge, period, edge):
    """PWL pairs (ns), starting low, for every change of one input; the edge of
    step n starts at first_edge + n * period and lasts edge."""
    points = ["0 0"]
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            start = first_edge + index * period
            points.append(f"{start:.2f}n {level(previous)} {start + edge:.2f}n {level(bit)}")
            previous = bit
    return points


def expected_points(values, first_edge, period, edge):
    """PWL pairs stepping an expected value in 1 ps at the middle of each edge."""
    points = ["0 0"]
    previous = 0
    for index, value in enumerate(values):
        if value != previous:
            middle = first_edge + index * period + edge / 2
            points.append(f"{middle - 0.0005:.4f}n {previous} {middle + 0.0005:.4f}n {value}")
            previous = value
    return points


def pwl(head, points):
    """Three pairs to a line."""
    chunks = [" ".join(points[index:index + 3]) for index in range(0, len(points), 3)]
    lines = [f"{head} PWL({chunks[0]}"] + [f"+        {chunk}" for chunk in chunks[1:]]
    lines[-1] += ")"
    return lines


def title(text):
    return [SECTION_RULE, f"* {text}", SECTION_RULE]


def miss_lines(value, count, latest, late_note, latest_note):
    """Control lines that count each value still wrong 3.5 ns after its edge once,
    and take the latest time after an edge at which one is still wrong."""
    return [f"let wrong = abs({value} - v(expected)) gt 0.25",
            f"* {late_note}",
            "let late = wrong * (v(phase) gt 3.5)",
            "let points = length(late)",
            "let steps = late[1,points-1] - late[0,points-2]",
            f"let {count} = mean(steps gt 0.5)*(points - 1)",
            f"* {latest_note}",
            f"let {latest} = 1000*vecmax(wrong * v(phase))",
            f'echo "{count} = $&{count}"',
            f'echo "{latest} = $&{latest}"']
