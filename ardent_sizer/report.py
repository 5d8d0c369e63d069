def print_table(title, header, rows):
    """A titled text table with right-aligned columns, for the studies' output."""
    print(f"\n{title}")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in [header, ["-" * width for width in widths]] + rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
