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


def _limit(row):
    return f">= {row.limit:g}" if row.sense == "min" else f"<= {row.limit:g}"


def table(rows):
    lines = [f"{'row':<13} {'corner':<6} {'predicted':>12} {'limit':>10}  {'':<6} {'term':<48} "
             f"{'value':>10} {'share':>7}"]
    for row in rows:
        verdict = "met" if row.met else "UNMET"
        lines.append(f"{row.name:<13} {row.corner:<6} {row.value:>12.4g} {_limit(row):>10}  {verdict:<6} "
                     f"({row.unit})")
        for term in row.terms:
            lines.append(f"{'':<13} {'':<6} {'':>12} {'':>10}  {'':<6} {term.name:<48} "
                         f"{term.value:>10.4g} {100 * term.share:>6.1f}%")
    return "\n".join(lines)


def breakdown(rows, term):
    row_name, what = TERMS[term]
    lines = [f"{term}: {what}", f"{'corner':<6} {'part':<60} {'value':>10} {'share':>7}"]
    for row in rows:
        if row.name != row_name:
            continue
        for one in row.terms:
            if one.parts:
                for label, value, share in one.parts:
                    lines.append(f"{row.corner:<6} {label:<60} {value:>10.4g} {100 * share:>6.1f}%")
            else:
                lines.append(f"{row.corner:<6} {one.name:<60} {one.value:>10.4g} {100 * one.share:>6.1f}%")
        lines.append(f"{row.corner:<6} {'row (' + row.unit + ')':<60} {row.value:>10.4g} "
                     f"{'met' if row.met else 'UNMET':>7}")
    return "\n".join(lines)


def explain(block, sizing, sampler, corners=None, term=None):
    rows = budget.evaluate(block, sizing, sampler, corners)
    if term is not None:
        return breakdown(rows, term), rows
    return table(rows), rows
