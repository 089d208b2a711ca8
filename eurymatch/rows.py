from dataclasses import dataclass


@dataclass(frozen=True)
class Member:
    gate: str
    drain: str
    source: str
    through: tuple = ()          # inner nets of a series stack, from the source side


@dataclass(frozen=True)
class Row:
    """One diffusion of fingers: members by name, placements as (member, fingers), end dummies."""

    device: str
    w: float
    l: float
    members: dict
    placements: tuple
    dummies: int
    gate_nets: tuple

    def sequence(self):
        """Owner, placement index and stripe nets of every finger, dummies and isolation included.

        A placement starts on its source stripe and alternates drain and source, or for a series
        member runs through its inner nets to the drain. Where two neighbouring placements would
        share a stripe on different nets, one isolation finger separates them.
        """
        fingers, stripes, places = [], [], []
        for place, (name, count) in enumerate(self.placements):
            member = self.members[name]
            if not stripes:
                stripes.append(member.source)
            elif stripes[-1] != member.source:
                fingers.append("isolation")
                places.append(None)
                stripes.append(member.source)
            if member.through:
                ends = [*member.through, member.drain]
                if count != len(ends):
                    raise ValueError(f"series member {name} needs {len(ends)} fingers, not {count}")
            else:
                ends = [member.drain if offset % 2 == 0 else member.source for offset in range(count)]
            for net in ends:
                fingers.append(name)
                places.append(place)
                stripes.append(net)
        dummies = self.dummies
        return (["dummy"] * dummies + fingers + ["dummy"] * dummies,
                [None] * dummies + places + [None] * dummies,
                [stripes[0]] * dummies + stripes + [stripes[-1]] * dummies)

    def off_fingers(self):
        """(left stripe, right stripe) of every dummy and isolation finger."""
        fingers, _, stripes = self.sequence()
        return [(stripes[index], stripes[index + 1]) for index, owner in enumerate(fingers)
                if owner in ("dummy", "isolation")]


@dataclass(frozen=True)
class Section:
    """Rows inside one tap ring: an n-well on net for tap n, the substrate on net for tap p.

    The first row has its gates up and the second its gates down, so that every dummy and
    isolation gate can be strapped straight to the ring.
    """

    tap: str
    net: str
    rows: tuple
