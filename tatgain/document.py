# ============================================================================
# document.py   Pieces of the generated reStructuredText documents
# ============================================================================


def list_table(lines, headers, body, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [headers] + body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    lines.append("")
