def simple_table(header, rows):
    """A reStructuredText simple table, as a list of lines."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def join(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, join(header), rule, *[join(row) for row in rows], rule]


def unit_of(row):
    return f" {row['unit']}" if row.get("unit") else ""


def limit_text(row):
    """A row's limit in words, such as '12 dB or more'."""
    unit = unit_of(row)
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g}{unit} or more")
    if "max" in row:
        parts.append(f"{row['max']:g}{unit} or less")
    return ", ".join(parts)
