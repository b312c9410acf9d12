def simple_table(header, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])
