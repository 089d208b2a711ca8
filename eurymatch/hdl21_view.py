import sys
from collections import Counter
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

from . import kit, spice
from .cells import CELLS
from .params import (Bias, CapArray, CascodeStack, MirrorCascode, MirrorDegen, Ota, PairSplit, PrBias, PseudoRes,
                     ResArray, Ring)
from .rows import Member, Row

KIT_MOS = {module.name: module for module in sky130.xtors.values()}
KIT_RES = {module.name: module for module in sky130.ress.values()}


# sky130-hdl21 estimates diffusion areas and perimeters, where the plain writer leaves the kit's
# zeros. Zeros here keep the two netlists alike in simulation.
DIFFUSION = {name: 0 for name in ("ad", "As", "pd", "ps", "nrd", "nrs")}


@h.paramclass
class MimParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um")
    l = h.Param(dtype=h.Scalar, desc="Length in um")
    m = h.Param(dtype=int, desc="Units in parallel", default=1)
    mult = h.Param(dtype=int, desc="Units in the kit's mismatch term, equal to m", default=1)


# sky130-hdl21 has cap_mim_m3_1, but its parameters carry mf and no m. Units in parallel need the
# instance multiplier m, and the kit's mismatch term reads mult, so both are written as in the plain writer.
MIM = h.ExternalModule(
    domain="eurymatch",
    name=kit.model_name("cap_mim_m3_1"),
    desc="MiM unit of the kit, with the instance multiplier",
    port_list=[h.Port(name="c0"), h.Port(name="c1")],
    paramtype=MimParams,
)


class Circuit:
    """An Hdl21 module whose nets are made on first use, ports first and in order."""

    def __init__(self, name, ports):
        self.module = h.Module(name=name)
        self.nets = {}
        for port in ports:
            self.nets[port] = self.module.add(h.Port(name=port))

    def net(self, name):
        if name not in self.nets:
            self._claim(name)
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def _claim(self, name):
        # nets and instances share one namespace in an Hdl21 module
        if self.module.get(name) is not None:
            raise ValueError(f"{self.module.name}: {name} names both a net and an instance")

    def _add(self, name, instance):
        self._claim(name)
        self.module.add(instance, name=name)

    def mos(self, name, device, w, l, drain, gate, source, body, m=1):
        module = KIT_MOS[kit.model_name(device)]
        params = sky130.MosParams(w=w, l=l, m=m, mult=m, **DIFFUSION)
        self._add(name, module(params)(d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net(body)))

    def resistor(self, name, w, l, first, second, body):
        module = KIT_RES[kit.model_name("res_xhigh_po", w)]
        params = sky130.Sky130PrecResParams(l=l)
        self._add(name, module(params)(p=self.net(first), n=self.net(second), b=self.net(body)))

    def mim(self, name, w, l, top, bottom, m=1):
        self._add(name, MIM(MimParams(w=w, l=l, m=m, mult=m))(c0=self.net(top), c1=self.net(bottom)))

    def cell(self, name, module, connections):
        """An instance of another cell's module, connections mapping its ports to nets here."""
        self._add(name, module(**{port: self.net(net) for port, net in connections.items()}))

    def chain(self, name, first, second, count, body, w, l):
        nets = [first] + [f"{name}_node{index}" for index in range(1, count)] + [second]
        for index in range(count):
            self.resistor(f"{name}_{index + 1}", w, l, nets[index], nets[index + 1], body)

    def stack(self, name, drain, gate, source, body, device, w, l, series, units):
        """units stacks in parallel, each series devices from source up to drain, one instance per step."""
        nets = [source] + [f"{name}_node{step}" for step in range(1, series)] + [drain]
        for step in range(1, series + 1):
            self.mos(f"{name}_{step}", device, w, l, nets[step], gate, nets[step - 1], body, m=units)

    def resistor_dummies(self, count, net, w, l):
        for index in range(count):
            self.resistor(f"RDUMMY{index + 1}", w, l, net, net, net)

    def off_devices(self, tag, rows):
        """Dummy and isolation fingers of (off rail, row) pairs, one instance per kind of finger."""
        found = Counter()
        for rail, row in rows:
            for left, right in row.off_fingers():
                found[(*sorted((left, right)), rail, row.device, row.w, row.l)] += 1
        for index, ((left, right, rail, device, w, l), count) in enumerate(sorted(found.items()), start=1):
            self.mos(f"{tag}OFF{index}", device, w, l, left, rail, right, rail, m=count)

    def row_members(self, rows, body):
        for row in rows:
            for name, member in row.members.items():
                count = sum(fingers for owner, fingers in row.placements if owner == name)
                if member.through:
                    raise ValueError(f"{name} is a series member, which this view does not draw as one device")
                if count:
                    self.mos(name, row.device, row.w, row.l, member.drain, member.gate, member.source, body, m=count)

    def section_members(self, tag, sections):
        """Every member of the sections' rows, its body the section's net and its fingers summed over the rows.
        A series member is one instance per finger, from its source through the inner nets to its drain."""
        found, fingers = {}, Counter()
        for section in sections:
            for row in section.rows:
                for name, count in row.placements:
                    entry = (row.members[name], section.net, row.device, row.w, row.l)
                    if found.setdefault(name, entry) != entry:
                        raise ValueError(f"{name}: one member name for two different devices")
                    fingers[name] += count
        for name, (member, body, device, w, l) in found.items():
            label = f"{tag}{name.upper()}"
            if member.through:
                nets = [member.source, *member.through, member.drain]
                for step, (near, far) in enumerate(zip(nets, nets[1:]), start=1):
                    self.mos(f"{label}{step}", device, w, l, far, member.gate, near, body)
            else:
                self.mos(label, device, w, l, member.drain, member.gate, member.source, body, m=fingers[name])


def section_rows(sections):
    return [(section.net, row) for section in sections for row in section.rows]


def pair_split(params: PairSplit, name):
    circuit = Circuit(name, ["inp", "inn", "d1a", "d1b", "d2a", "d2b", "tail", "nw", "vss"])
    rows = 2 if params.pattern == "common_centroid_2d" else 1
    for half, gate, drain in (("1a", "inp", "d1a"), ("1b", "inp", "d1b"), ("2a", "inn", "d2a"), ("2b", "inn", "d2b")):
        circuit.mos(f"M{half}", params.device, params.w, params.l, drain, gate, "tail", "nw", m=params.fingers)
    circuit.mos("DUMMY", params.device, params.w, params.l, "tail", "nw", "tail", "nw", m=2 * rows * params.dummies)
    return circuit.module


def ring(params: Ring, name):
    return Circuit(name, ["nw" if params.tap == "n" else "vss"]).module


def res_array(params: ResArray, name):
    ports = [net for resistor in params.names for net in params.terminals(resistor)]
    circuit = Circuit(name, [*ports, "vss"])
    for resistor in params.names:
        circuit.chain(resistor, *params.terminals(resistor), params.segments, "vss", params.w, params.l)
    circuit.resistor_dummies(2 * params.dummies, "vss", params.w, params.l)
    return circuit.module


def mirror_row(params: MirrorDegen):
    """The transistor row as a shared-diffusion row, which yields its dummies and isolation fingers."""
    stack = params.reference_nets()
    members = {net: Member("g", net, params.source(net)) for net in params.outputs}
    members["g"] = Member("g", "g", stack[0], tuple(stack[1:-1]))
    return Row(params.device, params.w, params.l, members, tuple(params.placements()), params.dummies, ("g",))


def mirror_degen(params: MirrorDegen, name):
    rail = params.rail
    ports = ["g", *params.outputs, "vdd", "vss"] if rail == "vdd" else ["g", *params.outputs, "vss"]
    circuit = Circuit(name, ports)

    stack = params.reference_nets()
    for index, (low, high) in enumerate(zip(stack, stack[1:]), start=1):
        circuit.mos(f"Mref{index}", params.device, params.w, params.l, high, "g", low, rail)
    for net in params.outputs:
        circuit.mos(params.device_name(net), params.device, params.w, params.l, net, "g", params.source(net), rail,
                    m=params.units)
    if params.pattern == "common_centroid_2d":
        circuit.off_devices("", [(rail, row) for row in params.transistor_rows()])
    else:
        circuit.off_devices("", [(rail, mirror_row(params))])

    # degeneration
    circuit.chain("Rref", "sref", rail, params.ratio * params.res_segments, rail, params.res_w, params.res_l)
    for net in params.outputs:
        circuit.chain(params.resistor_name(net), params.source(net), rail, params.res_segments, rail, params.res_w,
                      params.res_l)
    circuit.resistor_dummies(2 * params.res_rows * params.res_dummies, rail, params.res_w, params.res_l)
    return circuit.module


def pseudo_res(params: PseudoRes, name):
    circuit = Circuit(name, ["out", "inn", "ref", "inp", "vn", "vp", "vbc", "vdd", "vss"])
    for side, first, second in params.SIDES:
        net = params.nets(side)
        tag = side.upper()
        sections = params.element_sections(side, first, second) + params.column_sections(side)
        circuit.section_members(tag, sections)

        # c0 is the metal4 plate, kept on the quiet node
        circuit.mim(f"{tag}HOLD", params.cap_w, params.cap_w, net["g"], net["w"], m=params.hold)
        circuit.mim(f"{tag}CENTREA", params.centre_first, params.centre_first, net["m"], first)
        circuit.mim(f"{tag}CENTREB", params.centre_w, params.centre_w, net["m"], second)

        circuit.off_devices(tag, section_rows(sections))
    return circuit.module


def pr_bias(params: PrBias, name):
    circuit = Circuit(name, ["ipr", "vp", "vbc", "vdd", "vss"])
    sections = params.sections()
    circuit.section_members("", sections)
    circuit.off_devices("", section_rows(sections))
    return circuit.module


def mirror_cascode(params: MirrorCascode, name):
    circuit = Circuit(name, ["in", "out", "vcp", "vdd", "vss"])
    circuit.row_members(params.rows(), "vdd")
    circuit.off_devices("", section_rows(params.sections()))
    return circuit.module


def cascode_stack(params: CascodeStack, name):
    ports = [f"s{member}" for member in params.names] + [f"d{member}" for member in params.names]
    circuit = Circuit(name, [*ports, "vcn", "vss"])
    circuit.row_members(params.rows(), "vss")
    circuit.off_devices("", section_rows(params.sections()))
    return circuit.module


def cap_array(params: CapArray, name):
    ports = []
    for group in params.groups:
        ports += [group[2]] if group[2] not in ports else []
    for group in params.groups:
        ports += [group[1]] if group[1] not in ports else []
    circuit = Circuit(name, [*ports, params.dummy_net])
    for group, top, bottom, units in params.groups:
        circuit.mim(group, params.w, params.l, top, bottom, m=units)

    # the ring around the grid and the places of the grid that no group takes
    grid = params.placement()
    ring = 2 * (params.rows + 2) + 2 * params.columns
    spare = sum(1 for row in range(params.rows) for column in range(params.columns) if grid[(row, column)] is None)
    circuit.mim("DUMMY", params.w, params.l, params.dummy_net, params.dummy_net, m=ring + spare)
    return circuit.module


def bias(params: Bias, name):
    circuit = Circuit(name, ["gsink", "gtail", "vcn", "vcp", "vload", "vref", "ipr", "vdd", "vss"])
    nfet, pfet = "nfet_01v8_lvt", "pfet_01v8_lvt"
    punit = (pfet, params.p_w, params.p_l, params.p_series)
    nunit = (nfet, params.n_w, params.n_l, params.n_series)

    # core
    circuit.mos("MN1", params.device, params.w, params.l, "vbn", "vbn", "vss", "vss", m=params.core)
    circuit.mos("MN2", nfet, params.pair_w, params.pair_l, "vbp", "vbn", "nr", "vss", m=params.pair)
    circuit.chain("RCORE", "nr", "vss", params.res_segments, "vss", params.res_w, params.res_l)
    circuit.stack("MP3", "vbn", "vbp", "vdd", "vdd", *punit, params.branch)
    circuit.stack("MP4", "vbp", "vbp", "vdd", "vdd", *punit, params.branch)

    # start-up diodes
    diodes = ["vbp", *(f"start{step}" for step in range(1, params.startup)), "vbn"]
    for step, (high, low) in enumerate(zip(diodes, diodes[1:]), start=1):
        circuit.mos(f"MSTART{step}", nfet, params.startup_w, params.startup_l, high, high, low, "vss")

    # vref
    circuit.stack("MPREF", "vref", "vbp", "vdd", "vdd", *punit, params.vref)
    circuit.mos("MNREF", nfet, params.vref_w, params.vref_l, "vref", "vref", "nr", "vss")

    # references and the NMOS line
    circuit.stack("MPSINK", "gsink", "vbp", "vdd", "vdd", *punit, params.sink)
    circuit.stack("MPLINE", "nline", "vbp", "vdd", "vdd", *punit, params.line)
    circuit.stack("MNLINE", "nline", "nline", "vss", "vss", *nunit, params.line)
    circuit.stack("MNTAIL", "gtail", "nline", "vss", "vss", *nunit, params.tail)
    circuit.stack("MNCASCODE", "vcp", "nline", "vss", "vss", *nunit, params.cascode)
    circuit.stack("MNLOAD", "vload", "nline", "vss", "vss", *nunit, params.load)
    circuit.mos("MPLOAD", pfet, params.load_w, params.load_l, "vload", "vload", "vdd", "vdd")

    # cascode gate
    circuit.stack("MPVCN", "vcn", "vbp", "vdd", "vdd", *punit, params.vcn)
    circuit.mos("MNREPLICA", nfet, params.replica_w, params.replica_l, "vcn", "vcn", "vshift", "vss")
    circuit.mos("MNSHIFT", nfet, params.shift_w, params.shift_l, "vshift", "vshift", "vss", "vss")

    # ipr
    circuit.stack("MPIPR", "ipr", "vbp", "vdd", "vdd", pfet, params.p_w, params.p_l,
                  params.p_series * params.ipr_series, 1)
    return circuit.module


def ota(params: Ota, name):
    circuit = Circuit(name, ["inp", "inn", "out", "vref", "ipr", "vdd", "vss"])
    children = spice.ota_children(params)
    built = {}

    # first stage and bias, one module per cell
    for role, cell, child, order in children:
        if cell not in built:
            built[cell] = module(child, cell)
        # the role tail is also a net, and Hdl21 keeps one namespace for both
        circuit.cell(role.upper(), built[cell], {port: spice.OTA_NETS[role][port] for port in order})

    # second stage and its nulling resistor
    reference = next(child for role, _, child, _ in children if role == "bias")
    circuit.mos("M11", "nfet_01v8_lvt", params.stage_w, params.stage_l, "out", "x", "vss", "vss")
    circuit.mos("M12", "pfet_01v8_lvt", reference.load_w, reference.load_l, "out", "vload", "vdd", "vdd",
                m=params.stage_load)
    circuit.chain("RZ", "x", "xz", params.rz_segments, "vss", params.rz_w, params.rz_l)
    return circuit.module


BUILDERS = {Bias: bias, Ota: ota, PairSplit: pair_split, Ring: ring, ResArray: res_array, MirrorDegen: mirror_degen,
            PseudoRes: pseudo_res, PrBias: pr_bias, MirrorCascode: mirror_cascode, CascodeStack: cascode_stack,
            CapArray: cap_array}


def module(params, name):
    builder = BUILDERS.get(type(params))
    if builder is None:
        raise TypeError(f"no Hdl21 builder for {type(params).__name__}, "
                        "so only the plain writer eurymatch.spice netlists it")
    return builder(params, name)


def write(name, directory):
    if name not in CELLS:
        raise KeyError(f"{name} is not a cell of eurymatch.cells")
    path = Path(directory) / f"{name}.spice"
    with open(path, "w") as file:
        h.netlist(module(CELLS[name], name), file, fmt="spice")
    return path


def main(arguments):
    if len(arguments) < 2:
        print("usage: python -m eurymatch.hdl21_view DIRECTORY CELL...", file=sys.stderr)
        return 2
    directory, names = Path(arguments[0]), arguments[1:]
    directory.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in names:
        try:
            print(write(name, directory))
        except Exception as error:
            # one broken cell does not hide the others
            print(f"hdl21_view: {name}: {error}", file=sys.stderr)
            (directory / f"{name}.spice").unlink(missing_ok=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
