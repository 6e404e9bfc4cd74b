# ---------------------------------------------------------------------------
# placement.py   row, group and label tables of each cell
# ---------------------------------------------------------------------------

from dataclasses import dataclass, replace

from .netlist import Circuit, LayoutError


@dataclass(frozen=True)
class Group:
    devices: tuple
    well: str = ""             # n-well net of a PMOS group
    matched: bool = False      # identical tiles with one stub pattern
    spaced: tuple = ()         # devices whose stubs stand two slot pitches apart


@dataclass(frozen=True)
class Placement:
    nmos: tuple                # groups of the row below the channel, left to right
    pmos: tuple                # groups of the row above the channel, left to right
    caps: tuple = ()           # cap_cmim devices, left to right at the right end
    labels: tuple = ()         # inner nets labelled besides the ports
    quiet: tuple = ()          # nets given the lowest tracks
    clocks: tuple = ()         # nets kept off the tracks next to the quiet ones
    substrate: str = "vss"
    pairs: tuple = ()          # differential nets routed on tracks of one span
    wide: tuple = ()           # nets that carry the stage current, on wide tracks
    shields: tuple = ()        # static net on the track right above the quiet ones
    order: tuple = ()          # nets that go ahead of the others, lowest first
    alone: tuple = ()          # nets whose stubs share no slot with a stub of the other row


# ===========================================================================
# Tables
# ===========================================================================

def interleave(diode: list, mirror: list, dummies: tuple) -> tuple:
    # diode units spread evenly from end to end: D M M D M M ... D for 5 and 8
    total = len(diode) + len(mirror)
    if len(diode) > 1:
        spots = {round(index * (total - 1) / (len(diode) - 1)) for index in range(len(diode))}
    else:
        spots = {total // 2} if diode else set()
    units, diode_left, mirror_left = [], list(diode), list(mirror)
    for position in range(total):
        units.append(diode_left.pop(0) if position in spots else mirror_left.pop(0))
    return (dummies[0],) + tuple(units) + (dummies[1],)


def names(prefix: str, count: int) -> list:
    return [f"{prefix}{index}" for index in range(1, count + 1)]


# The NMOS row runs from the logic through the comparator, both cascodes, the
# interdigitated diode and mirror units and the switch to the bootstrap, so
# that iin, g2 and gb stay short. The fold source sits above the mirror, and
# the bootstrap well and both capacitors at the right end.
#
# The clock buffers, the hold gate, the SR latch and NAND stacks and the
# latch's precharge of outn and outp draw their stubs two slot pitches
# apart, and the stubs of dly1 and hold share no slot with the other row:
# with stubs side by side and end to end, the falling phib and hold kicked
# dly1 to -0.4 V at every track start and the stack nodes 0.15 V past the
# rails ("cm_stage: first hand sizing", section 9.4).
CM_STAGE = Placement(
    nmos=(Group(names("XMIN", 3) + ["XMHN1", "XMHN2", "XMLN1A", "XMLN1B", "XMLN2A", "XMLN2B",
                                    "XMLN3A", "XMLN3B", "XMON1", "XMON2", "XMON5", "XMON6"],
                spaced=("XMIN2", "XMIN3", "XMHN2", "XMLN1A", "XMLN1B", "XMLN2A", "XMLN2B", "XMLN3A", "XMLN3B")),
          Group(("XMCM", "XMCT", "XMCN1", "XMCN2", "XMCI2", "XMCI1", "XMAT", "XMAP2", "XMAP1",
                 "XMCD")),
          Group(("MIRROR",), matched=True),
          Group(("XMS", "XMSD", "XMBI", "XMBK", "XMBB", "XMBD", "XMBN"))),
    pmos=(Group(names("XMIP", 3) + ["XMHP1", "XMHP2", "XMLP1A", "XMLP1B", "XMLP2A", "XMLP2B",
                                    "XMLP3A", "XMLP3B", "XMOP1", "XMOP2", "XMOP5", "XMOP6", "XMCP1", "XMCP2"]
                + names("XMCR", 4) + ["XMAX2", "XMAL2", "XMAL1", "XMAX1", "XMRD", "XMRO", "XMRC", "XMR", "XMF", "XMFC",
                                       "XMBM"],
                well="vdd", spaced=("XMIP2", "XMIP3", "XMHP2", "XMLP1A", "XMLP1B", "XMLP2A", "XMLP2B",
                                    "XMCR1", "XMCR2")),
          Group(("XMBC", "XMBT", "XMBU"), well="top")),
    caps=("XCB", "XCH"),
    labels=("g2", "gb"),
    quiet=("g2",),
    clocks=("phi", "phib", "dly1", "clkc", "hold"),
    pairs=(("pa1", "pa2"), ("x1", "x2"), ("outn", "outp"), ("sn", "rn"), ("q", "qb")),
    wide=("iin", "iout", "nd", "nm", "nf", "nr", "ref"),
    shields=("vss",),
    order=("nd", "iout", "nm", "iin", "nf"),
    alone=("dly1", "hold"))

PLACEMENTS = {
    "cm_stage": CM_STAGE,
    "layout_mirror": Placement(
        nmos=(Group(interleave(names("XMD", 5), names("XMM", 8), ("XDUML", "XDUMR")), matched=True),
              Group(("XMCD", "XMCM"))),
        pmos=(),
        labels=("nd", "nm"),
        quiet=("nm",)),
    "layout_boot": Placement(
        nmos=(Group(("XMN",)),),
        pmos=(Group(("XMP1",), well="vdd"), Group(("XMB1", "XMB2"), well="top")),
        caps=("XCB",),
        labels=("gb",)),
}


# ===========================================================================
# Default and checks
# ===========================================================================

def default_placement(circuit: Circuit) -> Placement:
    nmos = tuple(device.name for device in circuit.devices if device.kind == "nmos")
    wells = {}
    for device in circuit.devices:
        if device.kind == "pmos":
            wells.setdefault(device.nets["b"], []).append(device.name)
    ordered = sorted(wells, key=lambda net: (net != "vdd", list(wells).index(net)))
    pmos = tuple(Group(tuple(wells[net]), well=net) for net in ordered)
    caps = tuple(device.name for device in circuit.devices if device.kind == "cmim")
    return Placement(nmos=(Group(nmos),) if nmos else (), pmos=pmos, caps=caps)


def units(circuit: Circuit, prefix: str) -> list:
    found = [device.name for device in circuit.devices
             if device.name.startswith(prefix) and device.name[len(prefix):].isdigit()]
    return sorted(found, key=lambda name: int(name[len(prefix):]))


def expand_mirror(circuit: Circuit, placement: Placement) -> Placement:
    # The unit counts follow the sizing file, so the MD/MM row is built from
    # the netlist in place of the MIRROR marker.
    groups = []
    for group in placement.nmos:
        if group.devices == ("MIRROR",):
            diode, mirror = units(circuit, "XMD"), units(circuit, "XMM")
            if not diode or not mirror:
                raise LayoutError(f"placement of {circuit.name}: no XMD or XMM units in the netlist")
            group = Group(interleave(diode, mirror, ("XMX1", "XMX2")), matched=True)
        groups.append(group)
    return replace(placement, nmos=tuple(groups))


def placement_for(circuit: Circuit) -> Placement:
    placement = PLACEMENTS.get(circuit.name) or default_placement(circuit)
    placement = expand_mirror(circuit, placement)
    check(circuit, placement)
    return placement


def check(circuit: Circuit, placement: Placement):
    where = f"placement of {circuit.name}"
    nets = set(circuit.nets())
    placed = []

    for group in placement.nmos:
        for name in group.devices:
            device = circuit.device(name)
            if device.kind != "nmos":
                raise LayoutError(f"{where}: {name} is {device.model}, not in the NMOS row")
            if device.nets["b"] != placement.substrate:
                raise LayoutError(f"{where}: {name} has bulk {device.nets['b']}, the substrate "
                                  f"is {placement.substrate}")
            placed.append(name)

    for group in placement.pmos:
        if not group.well:
            raise LayoutError(f"{where}: a PMOS group has no well net")
        if group.well not in nets:
            raise LayoutError(f"{where}: well net {group.well} is not a net of the netlist")
        for name in group.devices:
            device = circuit.device(name)
            if device.kind != "pmos":
                raise LayoutError(f"{where}: {name} is {device.model}, not in a PMOS group")
            if device.nets["b"] != group.well:
                raise LayoutError(f"{where}: {name} has bulk {device.nets['b']}, its group's "
                                  f"well is {group.well}")
            placed.append(name)

    for name in placement.caps:
        if circuit.device(name).kind != "cmim":
            raise LayoutError(f"{where}: {name} is not a cap_cmim")
        placed.append(name)

    for group in tuple(placement.nmos) + tuple(placement.pmos):
        strays = [name for name in group.spaced if name not in group.devices]
        if strays:
            raise LayoutError(f"{where}: spaced devices outside their group: {', '.join(strays)}")

    doubles = sorted({name for name in placed if placed.count(name) > 1})
    if doubles:
        raise LayoutError(f"{where}: placed twice: {', '.join(doubles)}")
    missing = [device.name for device in circuit.devices if device.name not in placed]
    if missing:
        raise LayoutError(f"{where}: not placed: {', '.join(missing)}")

    paired = [net for pair in placement.pairs for net in pair] + list(placement.wide)
    for net in (tuple(placement.labels) + tuple(placement.quiet) + tuple(placement.clocks) + tuple(paired)
                + tuple(placement.shields) + tuple(placement.order) + tuple(placement.alone)):
        if net not in nets:
            raise LayoutError(f"{where}: net {net} is not in the netlist")
    if placement.nmos and placement.substrate not in nets:
        raise LayoutError(f"{where}: substrate net {placement.substrate} is not in the netlist")
