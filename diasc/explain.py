"""diasc explain: every row of the specification, term by term, for one sizing."""

from diasc import budget

TERMS = {
    "noise": ("noise", "each noise event carried to the worst bin"),
    "sndr": ("sndr", "each error of the on-bin SNDR, as an SNDR of its own"),
    "spur": ("spur_mc", "each part of the largest off-bin output"),
    "settling": ("settling", "each operation's settling error"),
    "energy": ("energy", "each switch class"),
    "area": ("area", "the capacitor array and the switches"),
}

# a part under this fraction of its row's budget is left out of a breakdown
# and counted, because no limit is read to that many digits and such a part
# can't move a verdict (many noise events of dft4 carry exactly zero to the bin)
NEGLIGIBLE_SHARE = 1e-9


def _limit(row):
    return f">= {row.limit:g}" if row.sense == "min" else f"<= {row.limit:g}"


def _exponent(value):
    mantissa, exponent = f"{value:e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def table(rows):
    lines = [f"{'row':<13} {'corner':<6} {'predicted':>12} {'limit':>10}  {'':<6} {'term':<48} "
             f"{'value':>10} {'unit':<6} {'share':>7}"]
    for row in rows:
        verdict = "met" if row.met else "UNMET"
        lines.append(f"{row.name:<13} {row.corner:<6} {row.value:>12.4g} {_limit(row):>10}  {verdict:<6} "
                     f"({row.unit})")
        for term in row.terms:
            lines.append(f"{'':<13} {'':<6} {'':>12} {'':>10}  {'':<6} {term.name:<48} "
                         f"{term.value:>10.4g} {term.unit:<6} {100 * term.share:>6.1f}%")
    return "\n".join(lines)


def parts(row):
    """(label, value, share) of every part of a row, a term without parts standing as one."""
    found = []
    for term in row.terms:
        if term.parts:
            found += [tuple(part) for part in term.parts]
        else:
            found.append((f"{term.name} (no parts)", term.value, term.share))
    return found


def value_unit(rows):
    """The one unit that the terms of the rows carry, or the rows' own if they have no terms."""
    units = sorted({term.unit for row in rows for term in row.terms} or {row.unit for row in rows})
    if len(units) > 1:
        raise budget.BudgetError(f"the terms of the {rows[0].name} row carry {' and '.join(units)}, "
                                 "and one value column can't hold both")
    return units[0] if units else None


def breakdown(rows, term):
    row_name, what = TERMS[term]
    chosen = [row for row in rows if row.name == row_name]
    unit = value_unit(chosen)
    heading = f"value ({unit})" if unit else "value"
    lines = [f"{term}: {what}", f"{'corner':<6} {'part':<60} {heading:>14} {'share':>7}"]
    left_out = {}
    for corner in dict.fromkeys(row.corner for row in rows):
        here = [row for row in chosen if row.corner == corner]
        if not here:
            lines.append(f"{corner:<6} no {row_name} row at this corner")
        for row in here:
            for label, value, share in parts(row):
                if abs(share) < NEGLIGIBLE_SHARE:
                    left_out[corner] = left_out.get(corner, 0) + 1
                    continue
                lines.append(f"{corner:<6} {label:<60} {value:>14.4g} {100 * share:>6.1f}%")
            lines.append(f"{corner:<6} {'row (' + row.unit + ')':<60} {row.value:>14.4g} "
                         f"{'met' if row.met else 'UNMET':>7}")

    if left_out:
        counts = [f"{count} {'part' if count == 1 else 'parts'} at {corner}" if index == 0 else
                  f"{count} at {corner}" for index, (corner, count) in enumerate(left_out.items())]
        lines.append(f"left out: {', '.join(counts)}, each under {_exponent(NEGLIGIBLE_SHARE)} "
                     "of its row's budget")
    else:
        lines.append(f"left out: none, no part is under {_exponent(NEGLIGIBLE_SHARE)} of its row's budget")
    return "\n".join(lines)


def explain(block, sizing, sampler, corners=None, term=None):
    rows = budget.evaluate(block, sizing, sampler, corners)
    if term is not None:
        return breakdown(rows, term), rows
    return table(rows), rows
