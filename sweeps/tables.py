def simple_table(header, rows):
    """A reStructuredText simple table, as a list of lines."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def join(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, join(header), rule, *[join(row) for row in rows], rule]
