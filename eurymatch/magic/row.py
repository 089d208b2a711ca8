from .. import kit
from ..rows import Member, Row
from .draw import (PAD_HALF_X, RISER, RISER_PITCH, RISER_SPACE, RING_WIDTH, TRACK, Box, generator,
                   label_area, via1, via2)

# MOS GENERATOR GEOMETRY
# Offsets of the kit's MOS generator, read off its output for guard 0 and one gate contact row.
SD_EXTRA = 0.29          # finger pitch is l plus this
DIFF_SHIFT = 0.18        # diffusion centre sits this far from the origin, away from the gate contacts
GATE_M1_NEAR = 0.205     # gate-contact metal1, from the diffusion edge
GATE_M1_INSET = 0.02     # gate-contact metal1 is this much narrower than l on each side
STRIPE_HALF = 0.115      # source/drain metal1 stripe half width
WELL_OVER_STRIPE = 0.325 # generator n-well beyond the outer stripe centre

# RESISTOR GENERATOR GEOMETRY
# Read off the res_xhigh_po generator for guard 0 at 0.69 um and 2.85 um.
RES_SPACE = 0.48         # segment pitch is w plus this
HEAD_FAR = 1.95          # head metal1 ends at l/2 plus this
STRAP_NEAR = 0.3         # metal1 strap between two heads, from l/2 plus this
STRAP_FAR = 1.65         # to l/2 plus this
HEAD_INSET = 0.06        # strap ends this much inside the body edge
RES_OUTLINE_X = 0.3      # implant beyond the outer body edge
RES_OUTLINE_Y = 2.28     # implant beyond the body end

# TRACKS
GATE_TRACK_NEAR = 1.0    # first gate track from the diffusion edge
GATE_TRACK_STEP = 0.8
GATE_BAR_OVER = 0.3      # gate bar beyond its farthest track
LANE_FIRST = 0.7         # first side lane from the diffusion edge or head end
LANE_PITCH = 0.8
LANE_GAP = 0.5           # between two short lanes on one line
OVER_STEP_MIN = 0.9      # tracks go over the diffusion only when each gets this much height
EXTENSION_HALF = 0.15    # metal1 from a head or stripe out to a side lane


class Wiring:
    """Metal2 tracks of every row, joined per net by metal3 risers or tied to a ring."""

    def __init__(self, script):
        self.script = script
        self.tracks = {}         # net to a list of (y, left end)
        self.rings = {}          # net to the name of the ring it is tied to
        self.reaches = {}        # net to extra heights its riser must reach
        self.areas = {}
        self.riser_x = {}

    def add(self, net, y, left):
        self.tracks.setdefault(net, []).append((y, left))

    def tie(self, net, ring):
        self.rings[net] = ring

    def reach(self, net, y):
        self.reaches.setdefault(net, []).append(y)

    def risers(self):
        return [net for net in self.tracks if net not in self.rings]

    def extent(self, content):
        """The content box grown by the risers that draw() will add."""
        right = content.right + RISER_SPACE + (len(self.risers()) - 1) * RISER_PITCH + RISER / 2 + 0.1
        return content.union(Box(content.left, content.bottom, right, content.top))

    def draw(self, content):
        """Risers right of content, one per net that no ring takes. Returns the grown content box."""
        script = self.script
        risers = self.risers()
        first = content.right + RISER_SPACE
        right = self.extent(content).right
        for index, net in enumerate(risers):
            x = kit.snap(first + index * RISER_PITCH)
            self.riser_x[net] = x
            ys = [y for y, _ in self.tracks[net]]
            low, high = min(ys + self.reaches.get(net, [])) - 0.25, max(ys + self.reaches.get(net, [])) + 0.25
            script.paint("m3", x - RISER / 2, low, x + RISER / 2, high)
            for y in ys:
                via2(script, x, y)
            self.areas[net] = label_area(x, (low + high) / 2)
        for tracks in self.tracks.values():
            for y, left in tracks:
                script.paint("m2", left, y - TRACK / 2, right, y + TRACK / 2)
        return self.extent(content)

    def draw_ties(self, inner_of):
        """Carry each ring net's tracks left onto the metal1 band of its ring."""
        for net, ring in self.rings.items():
            x = inner_of[ring].left - RING_WIDTH / 2
            for y, left in self.tracks.get(net, []):
                self.script.paint("m2", x - PAD_HALF_X, y - TRACK / 2, left, y + TRACK / 2)
                via1(self.script, x, y)


def pack_lanes(spans):
    """Lane index for each (name, left, right) span, reusing a lane once its last span has ended."""
    ends, lanes = [], {}
    for name, left, right in sorted(spans, key=lambda span: (span[1], span[2])):
        for index, end in enumerate(ends):
            if end + LANE_GAP <= left:
                ends[index] = right
                lanes[name] = index
                break
        else:
            lanes[name] = len(ends)
            ends.append(right)
    return lanes, len(ends)


def off_gate_straps(script, off_gates, inner):
    """Metal1 from each dummy or isolation gate to the ring band on its side."""
    for left, right, near, sign in off_gates:
        far = inner.top + RING_WIDTH / 2 if sign > 0 else inner.bottom - RING_WIDTH / 2
        script.paint("m1", left, min(near, far), right, max(near, far))


# MOS ROW

class MosRow:
    """One diffusion of kit generator fingers in the order of rows.Row.sequence, with its tracks.

    Dummy and isolation gates are left for the caller to strap to the off rail.
    """

    def __init__(self, device, w, l, members, placements, dummies, gate_nets, gates_up=True):
        self.device, self.w, self.l = device, w, l
        self.members = members
        self.gate_nets = list(gate_nets)
        self.gates_up = gates_up
        self.short_bars = False      # gate bars stop at their own track, not the farthest
        self.pitch = l + SD_EXTRA

        plan = Row(device, w, l, members, tuple(placements), dummies, tuple(gate_nets))
        self.fingers, self.places, self.stripes = plan.sequence()
        self.count = len(self.fingers)

    def finger_x(self, index):
        return (index - (self.count - 1) / 2) * self.pitch

    def stripe_x(self, index):
        return (index - self.count / 2) * self.pitch

    def track_nets(self):
        used = [self.members[name] for name in self.fingers if name in self.members]
        sources = sorted({member.source for member in used})
        others = {member.drain for member in used} | {net for member in used for net in member.through}
        return sources + sorted(others - set(sources))

    def over_diffusion(self):
        return self.w / len(self.track_nets()) >= OVER_STEP_MIN

    def reach(self):
        """(gate side, lane side) extent beyond the diffusion edges."""
        gate = GATE_TRACK_NEAR + (len(self.gate_nets) - 1) * GATE_TRACK_STEP + GATE_BAR_OVER
        lanes = 0.0 if self.over_diffusion() else LANE_FIRST + (len(self.track_nets()) - 1) * LANE_PITCH + TRACK / 2
        return gate, lanes

    def draw(self, script, wiring, origin):
        """Draw the row, its diffusion centred near origin. Returns its box and its off gates."""
        sign = 1 if self.gates_up else -1
        bottom = origin - self.w / 2 + (-DIFF_SHIFT if self.gates_up else DIFF_SHIFT)
        top = bottom + self.w
        gate_edge, lane_edge = (top, bottom) if self.gates_up else (bottom, top)

        # device
        contacts = {"topc": 1, "botc": 0} if self.gates_up else {"topc": 0, "botc": 1}
        settings = {"w": self.w, "l": self.l, "nf": self.count, "guard": 0, **contacts, "full_metal": 1}
        script.place(generator(self.device, settings), self.count * self.pitch + 20, origin)

        # source and drain tracks, over the diffusion where they fit, else in lanes beside it
        nets = self.track_nets()
        left = -self.stripe_x(self.count) - PAD_HALF_X
        if self.over_diffusion():
            step = self.w / len(nets)
            track_y = {net: kit.snap(bottom + (index + 0.5) * step) for index, net in enumerate(nets)}
        else:
            track_y = {net: kit.snap(lane_edge - sign * (LANE_FIRST + index * LANE_PITCH))
                       for index, net in enumerate(nets)}
        for net in nets:
            wiring.add(net, track_y[net], left)
        for stripe, net in enumerate(self.stripes):
            x = self.stripe_x(stripe)
            if not self.over_diffusion():
                # from the middle of the stripe, because the generator's stripe metal stops short of the diffusion edge
                middle = (bottom + top) / 2
                script.paint("m1", x - STRIPE_HALF, min(middle, track_y[net]), x + STRIPE_HALF, max(middle, track_y[net]))
            via1(script, x, track_y[net])

        # gate bars, one per placement, and gate tracks
        gate_y = {net: kit.snap(gate_edge + sign * (GATE_TRACK_NEAR + index * GATE_TRACK_STEP))
                  for index, net in enumerate(self.gate_nets)}
        for net in self.gate_nets:
            wiring.add(net, gate_y[net], left)
        half_gate = self.l / 2 - GATE_M1_INSET
        gate_reach, lane_reach = self.reach()
        bar_near, bar_far = gate_edge + sign * GATE_M1_NEAR, gate_edge + sign * gate_reach
        for place in sorted({place for place in self.places if place is not None}):
            fingers = [index for index, owner in enumerate(self.places) if owner == place]
            bar_left = self.finger_x(fingers[0]) - half_gate
            bar_right = self.finger_x(fingers[-1]) + half_gate
            end = bar_far
            if self.short_bars:
                end = gate_y[self.members[self.fingers[fingers[0]]].gate] + sign * GATE_BAR_OVER
            script.paint("m1", bar_left, min(bar_near, end), bar_right, max(bar_near, end))
            via1(script, (bar_left + bar_right) / 2, gate_y[self.members[self.fingers[fingers[0]]].gate])

        # dummy and isolation gates, strapped to the off rail's ring later
        off_gates = [(self.finger_x(index) - half_gate, self.finger_x(index) + half_gate, bar_near, sign)
                     for index, owner in enumerate(self.places) if owner is None]

        outer_stripe = self.stripe_x(self.count)
        ends = (bar_far, bottom, top, lane_edge - sign * lane_reach)
        return Box(-outer_stripe - WELL_OVER_STRIPE, min(ends), outer_stripe + WELL_OVER_STRIPE, max(ends)), off_gates


# RESISTOR ROW

class ResistorRow:
    """res_xhigh_po segments from one generator call, each member a series chain along the row.

    sequence holds a member name per segment, or None for a dummy. A member's segments are
    chained in x order and joined alternately at the top and the bottom, on metal1 where two
    are neighbours and on a short metal2 lane otherwise. Dummy heads go to dummy_net.
    """

    def __init__(self, w, l, sequence, ends, dummy_net):
        self.w, self.l = w, l
        self.sequence = list(sequence)
        self.ends = ends                 # member name to its two terminal nets
        self.dummy_net = dummy_net
        self.pitch = w + RES_SPACE
        self.count = len(self.sequence)
        self.heads = self.connect()

    def segment_x(self, index):
        return (index - (self.count - 1) / 2) * self.pitch

    def connect(self):
        """Nets on the (bottom, top) heads of every segment."""
        heads = [[self.dummy_net, self.dummy_net] if owner is None else [None, None] for owner in self.sequence]
        for name, (first, second) in self.ends.items():
            places = [index for index, owner in enumerate(self.sequence) if owner == name]
            heads[places[0]][0] = first
            for step, (here, there) in enumerate(zip(places, places[1:])):
                side = 1 if step % 2 == 0 else 0
                heads[here][side] = heads[there][side] = f"{name}_{step + 1}"
            heads[places[-1]][1 if len(places) % 2 else 0] = second
        return heads

    def internal(self, net):
        return net != self.dummy_net and not any(net in ends for ends in self.ends.values())

    def plan(self, side):
        """Straps, and a lane index per net that needs one, on one side (0 bottom, 1 top)."""
        nets = {}
        for index, heads in enumerate(self.heads):
            nets.setdefault(heads[side], []).append(index)
        straps = [places for net, places in nets.items()
                  if self.internal(net) and len(places) == 2 and places[1] == places[0] + 1]
        laned = [net for net, places in nets.items() if places not in straps]
        full = [net for net in laned if not self.internal(net)]
        short = [(net, self.segment_x(nets[net][0]), self.segment_x(nets[net][-1]))
                 for net in laned if self.internal(net)]
        packed, used = pack_lanes(short)
        lanes = {net: index for index, net in enumerate(full)}
        lanes.update({net: len(full) + index for net, index in packed.items()})
        return nets, straps, lanes, len(full) + used

    def reach(self, side):
        """Extent beyond the body centre on one side."""
        count = self.plan(side)[3]
        lanes = self.l / 2 + HEAD_FAR + LANE_FIRST + max(count - 1, 0) * LANE_PITCH + TRACK / 2
        return max(lanes if count else 0.0, self.l / 2 + RES_OUTLINE_Y)

    def draw(self, script, wiring, origin):
        """Draw the row with its bodies centred on y = origin. Returns its box."""
        model = f"res_xhigh_po_{kit.RES_WIDTHS[self.w]}"
        settings = {"w": self.w, "l": self.l, "nx": self.count, "guard": 0, "full_metal": 1}
        script.place(generator(model, settings), self.count * self.pitch + self.l + 20, origin)

        left = self.segment_x(0) - self.pitch / 2
        half_head = self.w / 2 - HEAD_INSET
        for side, sign in ((0, -1), (1, 1)):
            nets, straps, lanes, _ = self.plan(side)
            head_end = origin + sign * (self.l / 2 + HEAD_FAR)
            strap_near = origin + sign * (self.l / 2 + STRAP_NEAR)
            strap_far = origin + sign * (self.l / 2 + STRAP_FAR)
            head_mid = (strap_near + strap_far) / 2

            # neighbours strapped over their heads
            for first, second in straps:
                script.paint("m1", self.segment_x(first) - half_head, min(strap_near, strap_far),
                             self.segment_x(second) + half_head, max(strap_near, strap_far))

            # lanes
            for net, lane in lanes.items():
                y = kit.snap(head_end + sign * (LANE_FIRST + lane * LANE_PITCH))
                xs = [self.segment_x(index) for index in nets[net]]
                for x in xs:
                    script.paint("m1", x - EXTENSION_HALF, min(head_mid, y), x + EXTENSION_HALF, max(head_mid, y))
                    via1(script, x, y)
                if self.internal(net):
                    script.paint("m2", xs[0] - PAD_HALF_X, y - TRACK / 2, xs[-1] + PAD_HALF_X, y + TRACK / 2)
                else:
                    wiring.add(net, y, left)

        half_row = (self.count - 1) / 2 * self.pitch + self.w / 2 + RES_OUTLINE_X
        return Box(-half_row, origin - self.reach(0), half_row, origin + self.reach(1))
