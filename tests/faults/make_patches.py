import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def make(out, header, edits):
    """Write a patch for each (file, old text, new text) edit, from the sources as they stand."""
    text = header.rstrip("\n") + "\nWritten by tests/faults/make_patches.py from the current sources.\n\n"
    files = {}
    for file, old, new in edits:
        files.setdefault(file, (ROOT / file).read_text())
        before = files[file]
        assert before.count(old) == 1, (file, old)
        files[file] = before.replace(old, new)
    for file, after in files.items():
        before = (ROOT / file).read_text()
        text += "".join(difflib.unified_diff(before.splitlines(True), after.splitlines(True), f"a/{file}", f"b/{file}"))
    (ROOT / out).write_text(text)


P = "eurymatch/magic/pair.py"; RW = "eurymatch/rows.py"; D = "eurymatch/magic/draw.py"; R = "eurymatch/magic/row.py"; M = "eurymatch/magic/mirror.py"; PA = "eurymatch/params.py"
make("tests/faults/aabb_pattern.patch", """Deliberate test bug: the one-row placement of pair_split_abba becomes AABB (both places of
each half side by side), so no half is centred on the row. The geometry check must catch it.""",
     [(P, "    return [first + list(reversed(first))]", "    return [sorted(first + first)]")])
make("tests/faults/quad_row_copied.patch", """Deliberate test bug: the second row of the cross-coupled quad repeats the first row instead
of mirroring it. Each side is still centred by gate net, but no half is. The geometry check must catch it.""",
     [(P, "        return [first, list(reversed(first))]", "        return [first, list(first)]")])
make("tests/faults/broken_ring.patch", """Deliberate test bug: the top side of every guard ring stops short of its right corner, so the
tap and metal1 loops are open. The geometry check must catch it.""",
     [(D, "        Box(outer.left, inner.top, outer.right, outer.top),", "        Box(outer.left, inner.top, inner.right - 1.0, outer.top),"),
      (D, '        ("h", centre.top, centre.left, centre.right),', '        ("h", centre.top, centre.left, centre.right - 1.5),')])
make("tests/faults/missing_end_dummy.patch", """Deliberate test bug: the row plan leaves out the dummy finger at the right end of every
matched transistor row. The geometry check must catch it.""",
     [(RW, '''        return (["dummy"] * dummies + fingers + ["dummy"] * dummies,
                [None] * dummies + places + [None] * dummies,
                [stripes[0]] * dummies + stripes + [stripes[-1]] * dummies)''',
          '''        return (["dummy"] * dummies + fingers,
                [None] * dummies + places,
                [stripes[0]] * dummies + stripes)''')])
A = "eurymatch/magic/array.py"
make("tests/faults/mirror_missing_end_dummy.patch", """Deliberate test bug: the lowest transistor row of the 2-D degenerated mirror loses the dummy
fingers at its right end in the NMOS cells, and every other row keeps its dummies. The geometry check must catch it.""",
     [(A, """    for row in rows:
        row.short_bars = True
""", """    for row in rows:
        row.short_bars = True
    if rail == "vss":
        cut = params.dummies
        low = rows[0]
        low.fingers, low.places, low.stripes = low.fingers[:-cut], low.places[:-cut], low.stripes[:-cut]
        low.count -= cut
""")])
make("tests/faults/mirror_row_copied.patch", """Deliberate test bug: the top row of the 2-D degenerated mirror repeats the bottom row instead of
mirroring it, so the sinks that row holds are no longer centred in x. The geometry check must catch it.""",
     [(PA, """        upper = [list(reversed(row)) for row in reversed(lower)]
""", """        upper = [list(reversed(row)) for row in reversed(lower)]
        upper[-1] = list(lower[0])
""")])
make("tests/faults/res_unmirrored.patch", """Deliberate test bug: the resistor array repeats its order of names block after block instead of
mirroring it (ABCD ABCD in place of ABCD DCBA), so no resistor is centred. The geometry check must catch it.""",
     [(PA, '''        placed = mirrored_sequence(self.names, self.segments, self.pattern)
        return [None] * self.dummies + placed + [None] * self.dummies''',
          '''        placed = list(self.names) * self.segments
        return [None] * self.dummies + placed + [None] * self.dummies''')])
make("tests/faults/cascode_unmirrored.patch", """Deliberate test bug: the cascode stack repeats its order of devices in the second half of the
row instead of mirroring it (ABCD ABCD in place of ABCD DCBA), so no cascode is centred. The geometry check must catch it.""",
     [(PA, '''        order = mirrored_sequence(tuple(self.members()), 2, self.pattern)''',
          '''        order = list(self.members()) * 2''')])
CA = "eurymatch/magic/caps.py"
make("tests/faults/cap_ring_broken.patch", """Deliberate test bug: the capacitor array's substrate ring loses 1 um of its left side, tap,
contacts and metal1 alike, so the loop is open. The geometry check must catch it.""",
     [(CA, '''    outer = draw_ring(script, "p", inner)
''', '''    outer = draw_ring(script, "p", inner)
    middle = (inner.bottom + inner.top) / 2
    script.box(inner.left - RING_WIDTH, middle, inner.left, middle + 1.0)
    script.lines.append("erase")
''')])
make("tests/faults/input_net_stub.patch", """Deliberate test bug: the capacitor array gains a metal2 plate 4 um high on the top net taken
down (inn), under the bottom row of dummy units and across the array, which adds several percent to
that net's extracted capacitance. The input-capacitance check must catch it.""",
     [(CA, '''    wiring.draw(content)
''', '''    stub_y = kit.snap(-pitch_y + PLATE_OVER_Y + 2.0)
    script.paint("m2", content.left, stub_y - 2, content.right, stub_y + 2)
    wiring.add(down, stub_y, content.left)
    wiring.draw(content)
''')])
PS = "eurymatch/magic/pseudo.py"
make("tests/faults/pseudo_band_unmirrored.patch", """Deliberate test bug: the non-inverting pair's lower element is drawn with its gates up like the
upper one, instead of as its mirror image, so that pseudo-resistor's centroid leaves the centre of the
inverting pair's section. The geometry check must catch it.""",
     [(PS, """    for section, flip in ((lower, True), (inner, False), (upper, False)):""",
          """    for section, flip in ((lower, False), (inner, False), (upper, False)):""")])
