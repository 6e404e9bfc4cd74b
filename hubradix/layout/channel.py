# ---------------------------------------------------------------------------
# channel.py   Metal3 track assignment in the routing channel
# ---------------------------------------------------------------------------

from . import rules
from .geometry import snap
from .netlist import LayoutError

CLOCK_GUARD = 2            # tracks between a quiet net and the nearest clock


def interval(xs: list) -> tuple:
    x0, x1 = min(xs) - rules.VIA_REACH, max(xs) + rules.VIA_REACH
    if x1 - x0 < rules.MIN_TRACK_LENGTH:
        x0 = snap((x0 + x1) / 2 - rules.MIN_TRACK_LENGTH / 2)
        x1 = x0 + rules.MIN_TRACK_LENGTH
    return x0, x1


def assign_tracks(spans: dict, below: dict, quiet: tuple = (), clocks: tuple = (), first: tuple = (),
                  shields: tuple = (), order: tuple = ()) -> dict:
    # Left-edge packing from the bottom track up. A net waits until every net
    # that must lie below it has a track. Quiet nets take the lowest tracks,
    # a shield net the track right above them, and clock nets keep
    # CLOCK_GUARD free tracks above the last quiet one unless nothing else is
    # ready. Nets named in order go ahead of the others that are ready, in
    # that order; a net of the order never waits for one that is not ready,
    # so the slot order still wins where the two disagree.
    under = {net: set() for net in spans}
    for low, highs in below.items():
        for high in highs:
            if low in spans and high in spans:
                under[high].add(low)

    levels = {}
    remaining = set(spans)
    level, last_quiet = 0, None
    while remaining:
        ready = sorted((net for net in remaining if under[net] <= set(levels)),
                       key=lambda net: (order.index(net) if net in order else len(order), spans[net][0], net))
        if not ready:
            raise LayoutError("channel: cyclic track order among " + ", ".join(sorted(remaining)))
        chosen = [net for net in first if net in ready]
        chosen += [net for net in quiet if net in ready][:1]
        beside_quiet = any(net in quiet for net in chosen)
        if last_quiet == level - 1 and not chosen:
            chosen = [net for net in shields if net in ready and net not in levels][:1]
        if chosen:
            last_quiet = level
        guarded = last_quiet is not None and level <= last_quiet + CLOCK_GUARD
        candidates = [net for net in ready if net not in chosen and net not in quiet and net not in first
                      and not (net in shields and last_quiet == level)]
        # a wide net beside a quiet one would put its placeholder on the
        # shield's track
        if beside_quiet:
            candidates = [net for net in candidates if not set(below.get(net, ())) & set(first)]
        if guarded:
            candidates = [net for net in candidates if net not in clocks] or \
                         ([] if chosen else candidates)
        for net in candidates:
            if all(spans[net][0] >= spans[other][1] + rules.TRACK_GAP or
                   spans[other][0] >= spans[net][1] + rules.TRACK_GAP for other in chosen):
                chosen.append(net)
        for net in chosen:
            levels[net] = level
            remaining.discard(net)
        level += 1
    return levels
