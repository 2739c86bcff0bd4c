"""Search deck logs written the way stela/spice/decks/ff_search.sp.j2 writes them, for tests that
need a deck's output without running ngspice."""

from stela.measure import search

LIMITS = search.load_limits()


def point_lines(point, answer, guess, step, row=1, reference=(420.5, 300.0, 360.0, 300.0), resolution=None):
    """TRIAL and POINT lines of one search whose passing offsets are answer and above, started at
    guess with the given first step, as the deck brackets and bisects to resolution (ps, the
    search limit's by default)."""
    resolution = LIMITS.resolution_ps if resolution is None else resolution
    lines, passes, fails = [], [], []
    x, n = guess, 0
    first = x >= answer
    while True:
        verdict = x >= answer
        (passes if verdict else fails).append(x)
        lines.append("STELA TRAN steps=400")
        lines.append(f"STELA TRIAL point={point} phase=bracket n={n} offset_ps={x:.6g} "
                     f"level={'1.79' if verdict else '0.01'} ckq_ps={'310' if verdict else 'nan'} "
                     f"verdict={'pass' if verdict else 'fail'}")
        if passes and fails:
            break
        n += 1
        x = x - step * 2 ** (n - 1) if first else x + step * 2 ** (n - 1)
    bracket = n
    high, low = min(passes), max(fails)
    bisect = 0
    while high - low > resolution:
        x = (high + low) / 2
        verdict = x >= answer
        lines.append("STELA TRAN steps=400")
        lines.append(f"STELA TRIAL point={point} phase=bisect n={bisect} offset_ps={x:.6g} "
                     f"level={'1.79' if verdict else '0.01'} ckq_ps={'310' if verdict else 'nan'} "
                     f"verdict={'pass' if verdict else 'fail'}")
        bisect += 1
        if verdict:
            high = x
        else:
            low = x
    offset, ckq, q90, check = reference
    head = [f"STELA REF point={point} row={row} offset_ps={offset} ckq_ps={ckq} q90_ps={q90} check_ps={check} status=ok"]
    tail = [f"STELA POINT point={point} pass_ps={high:.6g} fail_ps={low:.6g} bracket={bracket} bisect={bisect} "
            f"status=closed limit_ps=nan"]
    return head + lines + tail, abs(high - guess)


def unclosed_lines(point, offset, row=1, reference=(420.5, 300.0, 360.0, 300.0)):
    """REF, TRIAL and POINT lines of one search that failed once and ran out of bracket steps."""
    offset_ps, ckq, q90, check = reference
    return [f"STELA REF point={point} row={row} offset_ps={offset_ps} ckq_ps={ckq} q90_ps={q90} check_ps={check} status=ok",
            "STELA TRAN steps=400",
            f"STELA TRIAL point={point} phase=bracket n=0 offset_ps={offset:.6g} level=0.01 ckq_ps=nan verdict=fail",
            f"STELA POINT point={point} pass_ps=nan fail_ps={offset:.6g} bracket=0 bisect=0 status=unclosed"]


def search_lines(values, rows=None):
    """A deck's log whose points audit to values (ps), each search started at its own answer, or
    a failed reference for None. Points share row numbers as given (one row each by default)."""
    rows = rows or list(range(1, len(values) + 1))
    result, miss = [], None
    for point, (value, row) in enumerate(zip(values, rows)):
        if point == 0 or rows[point - 1] != row:
            # the row's relaxed run and its check
            result += ["STELA TRAN steps=900", "STELA TRAN steps=1500"]
        if value is None:
            result += [
                f"STELA REF point={point} row={row} offset_ps=420.5 ckq_ps=nan q90_ps=nan check_ps=nan status=fail",
                f"STELA POINT point={point} pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=noref",
            ]
            miss = None
            continue
        lines, miss = point_lines(point, value, value, search.first_step(LIMITS, miss), row)
        result += lines
    return result + ["STELA END"]
