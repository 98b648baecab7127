# ----------------------------------------------------------------------------
# search.py    constraint bisection with a fixed step count
# ----------------------------------------------------------------------------

from dataclasses import dataclass


class SearchError(ValueError):
    """A constraint that does not lie inside its bracket."""


@dataclass
class Found:
    value: float
    bracket: tuple
    runs: int


def bisect(trial, bracket, steps, what):
    """The smallest passing value of a constraint, to within the final bracket.

    trial(value) is True where the cell works. It must work at the upper end
    of the bracket and fail at the lower end, and is assumed to work at every
    value above its limit. The upper end of the final bracket is returned,
    which is never less safe than the limit.
    """
    low, high = bracket
    if not low < high:
        raise SearchError(f"{what}: the bracket {low:g} to {high:g} is empty")
    if steps < 1:
        raise SearchError(f"{what}: at least one bisection step is needed")
    if not trial(high):
        raise SearchError(f"{what}: the cell fails at {high * 1e12:.1f} ps, the safe end of the "
                          f"bracket {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    if trial(low):
        raise SearchError(f"{what}: the cell works at {low * 1e12:.1f} ps, the unsafe end of the "
                          f"bracket {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return Found(high, (low, high), steps + 2)


def bisect_points(trial, brackets, steps, what):
    """The smallest passing value at each of several points, searched together.

    trial(values) gives, for one value a point, whether the cell works at each,
    so every step is one run over all points. Each bracket must work at its
    upper end and fail at its lower end, as for bisect.
    """
    if not brackets:
        raise SearchError(f"{what}: no point to search")
    if steps < 1:
        raise SearchError(f"{what}: at least one bisection step is needed")
    for point, (low, high) in enumerate(brackets):
        if not low < high:
            raise SearchError(f"{what}, point {point}: the bracket {low:g} to {high:g} is empty")

    def checked(values):
        results = list(trial(values))
        if len(results) != len(values):
            raise SearchError(f"{what}: {len(results)} results for {len(values)} points")
        return results

    lows = [low for low, _ in brackets]
    highs = [high for _, high in brackets]
    for point, works in enumerate(checked(highs)):
        if not works:
            raise SearchError(f"{what}, point {point}: the cell fails at {highs[point] * 1e12:.1f} ps, the "
                              f"safe end of the bracket {lows[point] * 1e12:.1f} to {highs[point] * 1e12:.1f} ps")
    for point, works in enumerate(checked(lows)):
        if works:
            raise SearchError(f"{what}, point {point}: the cell works at {lows[point] * 1e12:.1f} ps, the "
                              f"unsafe end of the bracket {lows[point] * 1e12:.1f} to {highs[point] * 1e12:.1f} ps")
    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        for point, works in enumerate(checked(middles)):
            if works:
                highs[point] = middles[point]
            else:
                lows[point] = middles[point]
    return [Found(high, (low, high), steps + 2) for low, high in zip(lows, highs)]


def around(value, width):
    """A bracket of the given width centred on a neighbouring point's value."""
    return value - width / 2, value + width / 2


def order_from_middle(count):
    """Grid indices from the middle outwards, each after the neighbour that seeds it."""
    middle = count // 2
    order = [middle]
    for offset in range(1, count):
        for index in (middle - offset, middle + offset):
            if 0 <= index < count:
                order.append(index)
    return order


def seed(index, order, found):
    """The neighbour of index, towards the middle, that was searched before it."""
    middle = order[0]
    if index == middle:
        return None
    neighbour = index + 1 if index < middle else index - 1
    if neighbour not in found:
        raise SearchError(f"grid point {neighbour} was not searched before point {index}")
    return found[neighbour]
