"""Checks of the routed block."""

import argparse
import sys
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

from opwor import template as slice_template
from opwor.block import def_read, lef_read, shapes
from opwor.block.lef_read import ReadError

# The template names no tap cell, and the library has this one.
TAP = "opwor_tap_1"
SUPPLIES = ("VDD", "VSS")
SPINE_VIA_LAYERS = ("Metal3", "Via3", "Metal4")
BELOW_METAL4 = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
BUS_CUTS = ("Via2", "Via3", "Via4")
# Orientations that keep every bus at its x in the slice, so on the column's straps.
COLUMN_ORIENTATIONS = ("N", "FS")


class CannotRun(Exception):
    pass


def plural(count, word, many=None):
    return f"{count} {word}" if count == 1 else f"{count} {many or word + 's'}"


class Block:
    """The DEF, the LEFs and the template, in DEF units."""

    def __init__(self, design, library, template):
        self.design = design
        self.library = library
        self.template = template
        self.scale = design.units

    def dbu(self, microns):
        return Fraction(Decimal(str(microns))) * self.scale

    def um(self, value):
        text = f"{float(Fraction(value) / self.scale):.4f}"
        return text[:-1] if text.endswith("0") else text

    def at(self, x, y):
        return f"({self.um(x)}, {self.um(y)}) um"

    def span(self, rect):
        return (f"x {self.um(rect[0])} to {self.um(rect[2])}, "
                f"y {self.um(rect[1])} to {self.um(rect[3])} um")

    def need(self, *sections):
        for attribute, keyword in sections:
            if getattr(self.design, attribute) is None:
                raise CannotRun(f"the DEF {self.design.path} has no {keyword}")

    def macro(self, component):
        return self.library.macros.get(component.master)

    def size(self, macro):
        return (macro.size[0] * self.scale, macro.size[1] * self.scale)

    def unplaceable(self, component):
        """Why the shapes of a component of a known master cannot be placed, or None."""
        macro = self.macro(component)
        if macro.size is None:
            return f"{component.name}: macro {macro.name} has no SIZE in {macro.path}"
        if component.status == "UNPLACED":
            return f"{component.name} is not placed"
        if component.orient not in shapes.ORIENTATIONS:
            return f"{component.name} has an unknown orientation {component.orient} (DEF line {component.line})"
        if component.orient not in shapes.UPRIGHT:
            return (f"{component.name} orientation {component.orient} is not handled: a turned slice runs its "
                    f"buses across the column")
        return None

    def place(self, component, rect):
        """A rect in um about the macro's corner, in DEF units of the block."""
        macro = self.macro(component)
        scaled = tuple(value * self.scale for value in rect)
        return shapes.place(scaled, component.orient, self.size(macro), component.x, component.y)

    def outline(self, component):
        macro = self.macro(component)
        return self.place(component, (0, 0, macro.size[0], macro.size[1]))

    def via_shapes(self, name):
        if self.design.vias is not None and name in self.design.vias:
            return self.design.vias[name]
        via = self.library.vias.get(name)
        if via is None:
            return None
        return [(layer, tuple(value * self.scale for value in rect)) for layer, rect in via.shapes]

    def placed_via(self, use):
        """A via's shapes as (layer, rect) where it is used, or None when nothing defines it."""
        found = self.via_shapes(use.name)
        if found is None:
            return None
        return [(layer, shapes.shift(shapes.turn(rect, use.orient), use.x, use.y)) for layer, rect in found]

    def need_vias(self, nets):
        """Fail the check at once when vias are used, the DEF has no VIAS section and the LEFs lack them."""
        if self.design.vias is not None:
            return
        missing = sorted({use.name for net in nets for use in net.vias if use.name not in self.library.vias})
        if missing:
            raise CannotRun(f"the DEF {self.design.path} has no VIAS section, and the LEFs do not define "
                            f"{' '.join(missing)}")

    def unknown_via(self, net, use):
        return f"net {net} via {use.name} at {self.at(use.x, use.y)} is not defined in the DEF VIAS or in the LEFs"


COMPONENTS = ("components", "COMPONENTS section")


# cells

def cells(block, fail):
    block.need(COMPONENTS)
    components = block.design.components
    if not components:
        raise CannotRun("COMPONENTS holds no component")
    for component in components.values():
        if component.master not in block.library.macros:
            fail(f"component {component.name} has master {component.master}, which no LEF defines "
                 f"(DEF line {component.line})")
    masters = {component.master for component in components.values()}
    return f"{plural(len(components), 'component')} of {plural(len(masters), 'master')}, every master in the LEFs"


# bus_tracks

def nearest_track(x, tracks):
    best = None
    for track in tracks:
        index = min(max(round((x - track.start) / track.step), 0), track.count - 1)
        candidate = track.start + index * track.step
        if best is None or abs(x - candidate) < abs(x - best):
            best = candidate
    return best


def on_track(x, tracks):
    for track in tracks:
        offset = x - track.start
        if offset % track.step == 0 and 0 <= offset // track.step < track.count:
            return True
    return False


def bus_tracks(block, fail):
    block.need(COMPONENTS, ("tracks", "TRACKS"))
    buses = [bus for bus in block.template.drawn_buses if bus.layer == "Metal2"]
    tracks = [track for track in block.design.tracks if track.axis == "X" and "Metal2" in track.layers]
    if not tracks:
        raise CannotRun(f"the DEF {block.design.path} has no X TRACKS on Metal2")

    # check each macro against the template
    masters = sorted({component.master for component in block.design.components.values()})
    for macro in filter(None, (block.library.macros.get(name) for name in masters)):
        for bus in buses:
            if bus.net not in macro.pins:
                continue
            rects = macro.pin_rects(bus.net, bus.layer)
            if not rects:
                fail(f"macro {macro.name} pin {bus.net} has no {bus.layer} shape")
            for rect in rects:
                centre = (rect[0] + rect[2]) / 2 * block.scale
                if centre != block.dbu(bus.x):
                    fail(f"macro {macro.name} pin {bus.net} centre is at {block.um(centre)} um in the slice, "
                         f"the template's {bus.net} at {block.um(block.dbu(bus.x))} um")

    # check each placed bus pin against the tracks
    count = 0
    for component in block.design.components.values():
        # skip unknown masters, which cells reports
        if block.macro(component) is None:
            continue
        problem = block.unplaceable(component)
        if problem:
            fail(problem)
            continue
        if component.orient not in COLUMN_ORIENTATIONS:
            fail(f"{component.name} is placed {component.orient}, which puts each bus at the slice width less its x, "
                 f"off the column's straps")
            continue
        macro = block.macro(component)
        for bus in buses:
            rects = macro.pin_rects(bus.net, bus.layer)
            for rect in rects:
                placed = block.place(component, rect)
                centre = (placed[0] + placed[2]) / 2
                if centre.denominator != 1:
                    fail(f"{component.name} pin {bus.net} centre x {block.um(centre)} um is not on a whole DEF unit")
                elif not on_track(int(centre), tracks):
                    fail(f"{component.name} pin {bus.net} centre x {block.um(centre)} um is off the Metal2 tracks "
                         f"(nearest {block.um(nearest_track(centre, tracks))} um)")
            count += bool(rects)
    if count == 0:
        raise CannotRun("no placed component has a Metal2 bus pin of the template")
    return f"{plural(count, 'bus pin')} on Metal2 tracks"


# bus_special

def routed(block, net):
    """Whether a special net has a wire or a via that the DEF or the LEFs define."""
    return bool(net.wires) or any(block.via_shapes(use.name) is not None for use in net.vias)


def bus_special(block, fail):
    block.need(COMPONENTS, ("special_nets", "SPECIALNETS section"), ("nets", "NETS section"),
               ("pins", "PINS section"))
    design = block.design

    # find the net of every component pin
    owners = {}
    for section in (design.special_nets, design.nets):
        for net in section.values():
            for component, pin in net.connections:
                owners.setdefault((component, pin), net.name)

    # list the bus nets that the block has
    nets = []
    for name in block.template.bus_nets:
        if name in design.nets or name in design.special_nets or name in design.pins or any(
                name in block.macro(component).pins for component in design.components.values()
                if block.macro(component)):
            nets.append(name)
    if not nets:
        raise CannotRun("the block has none of the template's bus nets")
    block.need_vias([design.special_nets[name] for name in nets if name in design.special_nets])

    for name in nets:
        special = design.special_nets.get(name)
        if special is None:
            fail(f"bus net {name} is not in SPECIALNETS")
        else:
            for use in special.vias:
                if block.via_shapes(use.name) is None:
                    fail(block.unknown_via(name, use))
            if not routed(block, special):
                fail(f"bus net {name} is in SPECIALNETS with no routed shape")

        # find every slice with the pin on the net
        entry = design.nets.get(name)
        if entry is None:
            fail(f"bus net {name} is not in NETS, so no slice is tied to it")
        else:
            every = ("*", name) in entry.connections
            listed = set(entry.connections)
            for component, pin in entry.connections:
                if component not in ("PIN", "*") and component not in design.components:
                    fail(f"bus net {name} connects {component}, which is not in COMPONENTS")
            for component in design.components.values():
                macro = block.macro(component)
                if macro is not None and name in macro.pins and not every and (component.name, name) not in listed:
                    other = owners.get((component.name, name))
                    elsewhere = f", it is on net {other}" if other else ""
                    fail(f"{component.name} pin {name} is not connected to net {name} in NETS{elsewhere}")

        # find the block pin
        pin = design.pins.get(name)
        if pin is None:
            fail(f"bus net {name} has no block pin {name} in PINS")
        elif pin.net != name:
            fail(f"block pin {name} is on net {pin.net}, not on the bus net {name}")
    return f"{plural(len(nets), 'bus net')} special, routed, pinned and on every slice"


# bus_vias

def column_slices(block):
    """The components whose buses bus_tracks accepts; it reports every other one."""
    for component in block.design.components.values():
        if block.macro(component) is None or block.unplaceable(component):
            continue
        if component.orient in COLUMN_ORIENTATIONS:
            yield component


def via_cuts(block, uses, layers):
    """{cut layer: [(use, cut rects, placed shapes)]} of the vias that cut through one of layers."""
    found = {layer: [] for layer in layers}
    for use in uses:
        placed = block.placed_via(use) or []
        for layer in layers:
            rects = [rect for cut, rect in placed if cut == layer]
            if rects:
                found[layer].append((use, rects, placed))
    return found


def within(rects, others):
    """Whether every one of rects lies inside the union of others."""
    return all(covered(rect, others) for rect in rects)


def via_stack(block, net, pins, cuts, straps):
    """Why no Via2 on the pins climbs through a Via3 to a Metal4 strap of net, or None."""
    landings = [(use, placed) for use, rects, placed in cuts[net]["Via2"] if within(rects, pins)]
    if not landings:
        others = sorted({other for other, found in cuts.items() if other != net
                         for _, rects, _ in found["Via2"] if within(rects, pins)})
        elsewhere = f", only a Via2 of {' and '.join(others)}" if others else ""
        return f"no Via2 of {net} lands on its Metal2 pin ({block.span(pins[0])}){elsewhere}"

    # climb from each Via2 through its Metal3 pad
    stacked = []
    for _, placed in landings:
        pads = [rect for layer, rect in placed if layer == "Metal3"]
        stacked += [(use, rects) for use, rects, _ in cuts[net]["Via3"] if within(rects, pads)]
    if not stacked:
        via = landings[0][0]
        return f"its Via2 {via.name} at {block.at(via.x, via.y)} has no Via3 of {net} stacked on it"
    if any(within(rects, straps) for _, rects in stacked):
        return None
    via = stacked[0][0]
    return f"its Via3 {via.name} at {block.at(via.x, via.y)} is under no {net} Metal4 strap"


def bus_vias(block, fail):
    block.need(COMPONENTS, ("special_nets", "SPECIALNETS section"))
    design = block.design
    buses = [bus for bus in block.template.drawn_buses if bus.layer == "Metal2"]
    block.need_vias([design.special_nets[bus.net] for bus in buses if bus.net in design.special_nets])

    # sort the vias of every special net by their cuts
    cuts = {name: via_cuts(block, net.vias, BUS_CUTS) for name, net in design.special_nets.items()}

    # Skip the bus nets that are not special or carry no routed shape, which bus_special reports.
    nets = [bus.net for bus in buses if bus.net in design.special_nets and routed(block, design.special_nets[bus.net])]
    wires = {net: design.special_nets[net].wires for net in nets}
    straps = {net: [wire.rect for wire in wires[net] if wire.layer == "Metal4"] for net in nets}

    # follow each slice's bus pins up to the straps
    stacks, pins = 0, 0
    for component in column_slices(block):
        macro = block.macro(component)
        for net in nets:
            rects = [block.place(component, rect) for rect in macro.pin_rects(net, "Metal2")]
            if not rects:
                continue
            pins += 1
            problem = via_stack(block, net, rects, cuts, straps[net])
            if problem:
                fail(f"{component.name} bus {net}: {problem}")
            else:
                stacks += 1
    if nets and pins == 0:
        raise CannotRun("no placed slice has a Metal2 pin of a routed bus net")

    # follow each strap down to its trunk
    reached = 0
    for net in nets:
        trunks = [wire.rect for wire in wires[net] if wire.layer == "Metal5"]
        for strap in straps[net]:
            where = (f"bus net {net} Metal4 strap at x {block.um((strap[0] + strap[2]) / 2)} um, "
                     f"y {block.um(strap[1])} to {block.um(strap[3])} um")
            landings = [(use, rects) for use, rects, _ in cuts[net]["Via4"] if within(rects, [strap])]
            if not landings:
                fail(f"{where}, has no Via4")
            elif not any(within(rects, trunks) for _, rects in landings):
                via = landings[0][0]
                fail(f"{where}, has its Via4 {via.name} at {block.at(via.x, via.y)} on no {net} Metal5 trunk")
            else:
                reached += 1
    return (f"{plural(stacks, 'bus pin')} up through a Via2 and a Via3 to a Metal4 strap of its net, "
            f"{plural(reached, 'strap')} down through a Via4 to a Metal5 trunk")


# supply_vias

def covered(rect, others):
    """Whether rect lies inside the union of the others that span its width, or of those that span its height."""
    for across, along in ((0, 1), (1, 0)):
        spans = sorted((other[along], other[along + 2]) for other in others
                       if other[across] <= rect[across] and rect[across + 2] <= other[across + 2])
        reach = rect[along]
        for low, high in spans:
            if low <= reach:
                reach = max(reach, high)
        if spans and reach >= rect[along + 2]:
            return True
    return False


def gap(rect, other):
    return max(other[0] - rect[2], rect[0] - other[2], 0) + max(other[1] - rect[3], rect[1] - other[3], 0)


def tap_spines(block, tap, fail):
    """The tap macro's Metal3 supply pins against the template's spines."""
    height = tap.size[1] * block.scale if tap.size else None
    expected = {(spine.net, block.dbu(spine.left), block.dbu(spine.right)) for spine in block.template.spines}
    found = set()
    for net in SUPPLIES:
        for rect in tap.pin_rects(net, "Metal3"):
            scaled = tuple(value * block.scale for value in rect)
            found.add((net, scaled[0], scaled[2]))
            if height is not None and (scaled[1] > 0 or scaled[3] < height):
                fail(f"macro {tap.name} pin {net} Metal3 runs {block.um(scaled[1])} to {block.um(scaled[3])} um, "
                     f"not over the full {block.um(height)} um height")
    for net, left, right in sorted(found - expected):
        fail(f"macro {tap.name} pin {net} Metal3 {block.um(left)} to {block.um(right)} um is no spine of the template")
    for net, left, right in sorted(expected - found):
        fail(f"macro {tap.name} has no {net} Metal3 pin at {block.um(left)} to {block.um(right)} um, "
             f"where the template puts its {net} spine")


def supply_vias(block, fail):
    block.need(COMPONENTS, ("special_nets", "SPECIALNETS section"))
    design = block.design
    tap = block.library.macros.get(TAP)
    if tap is None:
        raise CannotRun(f"no LEF defines the tap slice {TAP}")
    tap_spines(block, tap, fail)

    # place the spines
    spines = {net: [] for net in SUPPLIES}
    taps = [component for component in design.components.values() if component.master == TAP]
    if not taps:
        raise CannotRun(f"the block has no {TAP}, so no spine")
    for component in taps:
        problem = block.unplaceable(component)
        if problem:
            fail(problem)
            continue
        for net in SUPPLIES:
            spines[net] += [(block.place(component, rect), component.name) for rect in tap.pin_rects(net, "Metal3")]

    block.need_vias([design.special_nets[net] for net in SUPPLIES if net in design.special_nets])
    counts = {}
    for net in SUPPLIES:
        special = design.special_nets.get(net)
        if special is None:
            fail(f"supply net {net} is not in SPECIALNETS")
            continue
        uses = special.vias + (design.nets[net].vias if design.nets and net in design.nets else [])
        other = "VSS" if net == "VDD" else "VDD"
        failures = 0
        counts[net] = 0
        for use in uses:
            found = block.via_shapes(use.name)
            if found is None:
                fail(block.unknown_via(net, use))
                failures += 1
                continue
            layers = [layer for layer, _ in found]
            if not set(layers) & set(BELOW_METAL4):
                continue
            where = f"{net} via {use.name} at {block.at(use.x, use.y)}"
            if set(layers) != set(SPINE_VIA_LAYERS):
                fail(f"{where} is not a Via3 via (layers {' '.join(dict.fromkeys(layers))}), "
                     f"and only a Via3 may land a supply on the Metal3 spines")
                failures += 1
                continue

            # land each Metal3 shape inside a spine of its own net
            for layer, rect in found:
                if layer != "Metal3":
                    continue
                placed = shapes.shift(shapes.turn(rect, use.orient), use.x, use.y)
                if covered(placed, [spine for spine, _ in spines[net]]):
                    continue
                wrong = [name for spine, name in spines[other] if covered(placed, [spine])]
                if wrong:
                    fail(f"{where} lies on the {other} spine of {wrong[0]}, not on a {net} spine")
                elif spines[net]:
                    spine, name = min(spines[net], key=lambda entry: gap(placed, entry[0]))
                    fail(f"{where}: its Metal3 {block.span(placed)} is not inside a {net} spine "
                         f"(nearest {name}, {block.span(spine)})")
                else:
                    fail(f"{where} has no {net} spine to land on")
                failures += 1
                break
            else:
                counts[net] += 1
        if counts[net] == 0 and failures == 0:
            fail(f"supply net {net} has no Via3 on a tap spine")
    total = sum(counts.values())
    return f"{plural(total, 'supply via')} below Metal4, every one a Via3 inside a tap spine of its net"


# spine_vias

def spine_vias(block, fail):
    block.need(COMPONENTS, ("special_nets", "SPECIALNETS section"))
    design = block.design
    tap = block.library.macros.get(TAP)
    if tap is None:
        raise CannotRun(f"no LEF defines the tap slice {TAP}")
    if not any(component.master == TAP for component in design.components.values()):
        raise CannotRun(f"the block has no {TAP}, so no spine")

    # Skip taps that cannot be placed or are mirrored in x, which bus_tracks reports.
    taps = [component for component in column_slices(block) if component.master == TAP]

    # Skip a supply that is not special, which supply_vias reports.
    nets = [net for net in SUPPLIES if net in design.special_nets]
    block.need_vias([design.special_nets[net] for net in nets])

    # find the Via3s of each supply and whether a strap covers every cut
    cuts = {}
    for net in nets:
        special = design.special_nets[net]
        straps = [wire.rect for wire in special.wires if wire.layer == "Metal4"]
        uses = special.vias + (design.nets[net].vias if design.nets and net in design.nets else [])
        cuts[net] = [(use, rects, within(rects, straps)) for use, rects, _ in via_cuts(block, uses, ["Via3"])["Via3"]]

    # look for a strapped Via3 on each spine of every tap
    count = 0
    for component in taps:
        whole = True
        for net in nets:
            spines = [block.place(component, rect) for rect in tap.pin_rects(net, "Metal3")]
            # supply_vias reports a tap macro without the spine
            if not spines:
                continue
            # A Via3 on a row boundary serves the taps on both sides.
            landed = [(strapped, use) for use, rects, strapped in cuts[net]
                      if any(shapes.inside(rect, spine) for rect in rects for spine in spines)]
            if any(strapped for strapped, _ in landed):
                continue
            whole = False
            if landed:
                via = landed[0][1]
                fail(f"{component.name} {net} spine: its Via3 {via.name} at {block.at(via.x, via.y)} is under no "
                     f"{net} Metal4 strap")
            else:
                fail(f"{component.name} has no Via3 on its {net} spine")
        count += whole
    return f"{plural(count, 'tap')} with a Via3 from each spine up to a Metal4 strap of its net"


# followpins

def merged(intervals):
    result = []
    for low, high in sorted(intervals):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def uncovered(needed, present):
    """The parts of the needed intervals that no present interval covers, in order."""
    gaps = []
    for low, high in merged(needed):
        for start, end in merged(present):
            if end <= low or start >= high:
                continue
            if start > low:
                gaps.append((low, start))
            low = max(low, end)
        if low < high:
            gaps.append((low, high))
    return gaps


def row_edges(block, row, site):
    """(net, y, side) of the rails on the bottom and top edges of a row."""
    rails = block.template.rails(float(site.size[1]))
    bottom, top = rails[0][0], rails[-1][0]
    if shapes.ORIENTATIONS[row.orient][3] < 0:
        bottom, top = top, bottom
    return [(bottom, row.y, "bottom"), (top, row.y + site.size[1] * block.scale, "top")]


def followpins(block, fail):
    block.need(("rows", "ROW"), ("special_nets", "SPECIALNETS section"))
    design = block.design
    layer, width = block.template.rail_layer, block.dbu(block.template.rail_width)

    # find the supply that each row needs on its edges
    edges = {}
    for row in design.rows:
        site = block.library.sites.get(row.site)
        # skip rows of an unknown orientation or site, or of more than one site high, which taps reports
        if row.orient not in shapes.ORIENTATIONS or site is None or site.size is None or row.count[1] != 1:
            continue
        if row.orient not in shapes.UPRIGHT:
            fail(f"row {row.name} orientation {row.orient} is not handled: a turned row runs its rails up the column")
            continue
        site_width = site.size[0] * block.scale
        span = (row.x, row.x + (row.count[0] - 1) * (row.step[0] or site_width) + site_width)
        for net, y, side in row_edges(block, row, site):
            edges.setdefault(y, []).append((net, f"{side} of {row.name}", span))
    if not edges:
        raise CannotRun("the block has no usable ROW")

    # gather the followpins of both supplies
    rails = {net: [] for net in SUPPLIES}
    for net in SUPPLIES:
        if net in design.special_nets:
            rails[net] = [wire for wire in design.special_nets[net].wires
                          if wire.layer == layer and wire.shape == "FOLLOWPIN"]

    # check the followpin on each boundary
    counts = {net: 0 for net in SUPPLIES}
    for y in sorted(edges):
        at = f"y {block.um(y)} um ({', '.join(side for _, side, _ in edges[y])})"
        nets = {net for net, _, _ in edges[y]}
        if len(nets) > 1:
            fail(f"the rows disagree on the rail at {at}: "
                 + ", ".join(f"{side} needs {net}" for net, side, _ in edges[y]))
            continue
        (net,) = nets
        other = "VSS" if net == "VDD" else "VDD"
        touching = [wire for wire in rails[net] if wire.rect[1] <= y <= wire.rect[3]]
        good = []
        for wire in touching:
            thickness = wire.rect[3] - wire.rect[1]
            centre = (wire.rect[1] + wire.rect[3]) / 2
            if thickness != width:
                fail(f"the {net} followpin of DEF line {wire.line} at {at} is {block.um(thickness)} um wide, "
                     f"not the template's {block.um(width)} um rail")
            elif centre != y:
                fail(f"the {net} followpin of DEF line {wire.line} runs at y {block.um(centre)} um, "
                     f"{block.um(abs(centre - y))} um off the row boundary at {at}")
            else:
                good.append(wire)
        wrong = [wire for wire in rails[other] if wire.rect[1] <= y <= wire.rect[3]]
        for wire in wrong:
            fail(f"{at} carries a {other} followpin (DEF line {wire.line}), where the rows need {net}")
        if not touching and not wrong:
            fail(f"{at} has no {net} followpin")
        if not good:
            continue
        gaps = uncovered([span for _, _, span in edges[y]], [(wire.rect[0], wire.rect[2]) for wire in good])
        if gaps:
            bare = ", ".join(f"{block.um(low)} to {block.um(high)}" for low, high in gaps)
            fail(f"the {net} followpin at {at} leaves x {bare} um of the rows without a rail")
        elif not wrong:
            counts[net] += 1
    return (f"{plural(sum(counts.values()), 'row boundary', 'row boundaries')} with a {block.um(width)} um {layer} "
            f"followpin of its supply over the full rows ({counts['VSS']} VSS, {counts['VDD']} VDD)")


# taps

def farthest(left, right, taps):
    """(distance, tap) of the point of [left, right] farthest from every tap."""
    taps = sorted(taps)
    points = [left, right]
    for (_, first_right, _), (second_left, _, _) in zip(taps, taps[1:]):
        middle = Fraction(first_right + second_left, 2)
        if left < middle < right:
            points.append(middle)
    best = None
    for point in points:
        nearest = min(((max(tap_left - point, point - tap_right, 0), name) for tap_left, tap_right, name in taps),
                      key=lambda entry: entry[0])
        if best is None or nearest[0] > best[0]:
            best = nearest
    return best


def taps(block, fail):
    block.need(COMPONENTS, ("rows", "ROW"), ("die", "DIEAREA"))
    design = block.design
    if TAP not in block.library.macros:
        raise CannotRun(f"no LEF defines the tap slice {TAP}")
    die = (min(p[0] for p in design.die), min(p[1] for p in design.die),
           max(p[0] for p in design.die), max(p[1] for p in design.die))
    limit = block.dbu(block.template.tap_distance)

    # find the rows and their tap columns
    rows, columns, sites, heights, overlays = [], {}, {}, {}, 0
    for row in design.rows:
        site = block.library.sites.get(row.site)
        if row.orient not in shapes.ORIENTATIONS:
            fail(f"row {row.name} has an unknown orientation {row.orient} (DEF line {row.line})")
            continue
        if site is None or site.size is None:
            fail(f"row {row.name} site {row.site} is not in the LEFs")
            continue
        if row.count[1] != 1:
            fail(f"row {row.name} is DO {row.count[0]} BY {row.count[1]}, not one row of sites")
            continue
        width, height = site.size[0] * block.scale, site.size[1] * block.scale
        step = row.step[0] or width
        span = (row.x, row.y, row.x + (row.count[0] - 1) * step + width, row.y + height)
        if not shapes.inside(span, die):
            fail(f"row {row.name} runs outside the DIEAREA")

        # A row of a double-height site lies over two rows that carry their own taps.
        if height != block.dbu(block.template.row):
            overlays += 1
            continue

        # put the taps on sites
        found = {}
        for component in design.components.values():
            if component.master != TAP or component.status == "UNPLACED" or component.y != row.y:
                continue
            if not span[0] <= component.x < span[2]:
                continue
            offset = component.x - row.x
            if offset % step:
                fail(f"tap {component.name} at {block.at(component.x, component.y)} is not on a site of row {row.name}")
                continue
            found[offset // step] = component
        if 0 not in found:
            fail(f"row {row.name} has no {TAP} on its first site, at {block.at(row.x, row.y)}")
        last = row.count[0] - 1
        if last not in found:
            fail(f"row {row.name} has no {TAP} on its last site, at {block.at(row.x + last * step, row.y)}")
        rows.append(row)
        heights[row.name] = height
        columns[row.name] = [(component.x, component.x + block.size(block.macro(component))[0], component.name)
                             for _, component in sorted(found.items())]
        sites[row.name] = sorted(found)
    if not rows:
        raise CannotRun("the block has no usable ROW")

    # compare the tap columns of every row
    first = rows[0]
    for row in rows[1:]:
        if sites[row.name] != sites[first.name]:
            fail(f"row {row.name} has taps on sites {' '.join(map(str, sites[row.name]))}, "
                 f"row {first.name} on sites {' '.join(map(str, sites[first.name]))}")

    # measure every slice against the taps of each of its rows
    worst, count = None, 0
    for component in design.components.values():
        if component.master == TAP or block.macro(component) is None:
            continue
        problem = block.unplaceable(component)
        if problem:
            fail(problem)
            continue
        outline = block.outline(component)
        covering = [row for row in rows if outline[1] <= row.y and row.y + heights[row.name] <= outline[3]]
        if not covering:
            fail(f"{component.name} at {block.at(component.x, component.y)} lies on no row")
            continue
        count += 1
        for row in covering:
            if not columns[row.name]:
                fail(f"{component.name} lies in row {row.name}, which has no tap")
                continue
            distance, tap = farthest(outline[0], outline[2], columns[row.name])
            if distance > limit:
                fail(f"{component.name} reaches {block.um(distance)} um from the nearest tap {tap} in row {row.name}, "
                     f"past the {block.um(limit)} um of LU.a and LU.b")
            if worst is None or distance > worst[0]:
                worst = (distance, component.name, tap)
    if worst is None:
        raise CannotRun("the block holds no slice besides the taps")
    double = f" (and {plural(overlays, 'double-height row')} over them)" if overlays else ""
    return (f"{plural(len(rows), 'row')}{double} with taps on sites {' '.join(map(str, sites[first.name]))}, "
            f"{plural(count, 'slice')} within {block.um(limit)} um of a tap "
            f"(farthest {worst[1]}, {block.um(worst[0])} um from {worst[2]})")


CHECKS = (("cells", cells), ("bus_tracks", bus_tracks), ("bus_special", bus_special), ("bus_vias", bus_vias),
          ("supply_vias", supply_vias), ("spine_vias", spine_vias), ("followpins", followpins), ("taps", taps))


def load(args):
    """The block, or None after one line for each input that cannot be read."""
    problems = []
    odb = Path(args.odb)
    if not odb.is_file():
        problems.append(f"odb: {odb} is missing; the flow writes it with the DEF, so its run failed")
    elif odb.stat().st_size == 0:
        problems.append(f"odb: {odb} is empty; the flow writes it with the DEF, so its run failed")
    template = library = design = None
    try:
        template = slice_template.load(args.template)
    except slice_template.TemplateError as error:
        problems.append(f"template: {error}")
    try:
        library = lef_read.read_all(args.lef)
    except ReadError as error:
        problems.append(f"lef: {error}")
    try:
        design = def_read.read(args.def_path)
    except ReadError as error:
        problems.append(f"def: {error}")
    for problem in problems:
        print(f"checks: {problem}", file=sys.stderr, flush=True)
    if problems:
        return None
    name = design.name or "no DESIGN name"
    print(f"checks: read {design.path} ({name}, {plural(len(design.components or {}), 'component')}, "
          f"{plural(len(design.rows or []), 'row')}) and {plural(len(library.paths), 'LEF')} "
          f"({plural(len(library.macros), 'macro')}, {plural(len(library.vias), 'via')})", flush=True)
    return Block(design, library, template)


def run(block):
    failed = []
    for name, check in CHECKS:
        lines = []
        try:
            summary = check(block, lines.append)
        except CannotRun as error:
            lines.append(str(error))
        if lines:
            failed.append(name)
            print(f"checks: {name}: FAIL, {plural(len(lines), 'failure')}", flush=True)
            for line in lines:
                print(f"checks: {name}: {line}", file=sys.stderr, flush=True)
        else:
            print(f"checks: {name}: {summary}", flush=True)
    if failed:
        print(f"checks: FAIL, {len(failed)} of {len(CHECKS)} checks failed ({', '.join(failed)})", flush=True)
        return 1
    print(f"checks: PASS, all {len(CHECKS)} checks", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.block.checks")
    parser.add_argument("--odb", required=True)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--template", default=str(slice_template.DEFAULT))
    args = parser.parse_args(argv)

    block = load(args)
    if block is None:
        return 1
    return run(block)


if __name__ == "__main__":
    sys.exit(main())
