"""reStructuredText pieces for the generated records."""

import math


def number(value, digits=4):
    return f"{value:.{digits}g}" if math.isfinite(value) else "no value"


def table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header, *lines]:
        text += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def section(title, body):
    return f"{title}\n{'-' * len(title)}\n\n{body}\n"
