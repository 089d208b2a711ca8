DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
PSDM = (94, 20)
URPM = (79, 20)

SD_WIDTH = 300
ROW_TOP = 500
POLY_BOTTOM = -150
POLY_TOP = 800

# dummy, M1, M2, M2, M1, dummy; M1 drains on d1, M2 shares d2 in the middle
PAIR_FINGERS = [("vdd", 150), ("inp", 150), ("inn", 150), ("inn", 150), ("inp", 150), ("vdd", 150)]
PAIR_NETS = ["vdd", "d1", "s", "d2", "s", "d1", "vdd"]

# M1 has one narrow and one wide finger on the shared drain d1
HAND_FINGERS = [("vdd", 150), ("inp", 150), ("inp", 300), ("vdd", 150)]
HAND_NETS = ["vdd", "s", "d1", "s", "vdd"]

# dummy, REF, iso, M1, M1, iso, REF, dummy; one gate net, members told apart by drain and source
MIRROR_FINGERS = [("vss", 150), ("g", 150), ("vss", 150), ("g", 150),
                  ("g", 150), ("vss", 150), ("g", 150), ("vss", 150)]
MIRROR_NETS = ["vss", "g", "sref", "s1", "d1", "s1", "sref", "g", "vss"]

SEGMENT_WIDTH = 350
SEGMENT_PITCH = 1000
BODY_LENGTH = 2000
HEAD_LENGTH = 500
MARKER_OVERHANG = 50

# two resistors of two segments each, A joined at the top and B at the bottom
RESISTOR_ENDS = {"A": ("ra1", "ra2"), "B": ("rb1", "rb2")}
JOIN_SIDES = {"A": "top", "B": "bottom"}
MIRRORED_SEGMENTS = ["dummy", "A", "B", "B", "A", "dummy"]
COPIED_SEGMENTS = ["dummy", "A", "B", "A", "B", "dummy"]
RESISTOR_FRAME = (-800, -1200, 6150, 3200)

RING_FRAME = (-500, -500, 3500, 1300)
RING_WIDTH = 300
RING_GAP = 5


def row(fingers, nets, shifts=None, extend_bottom=None):
    """Rectangles and labels for one diff row crossed by vertical poly fingers."""
    shifts = shifts or {}
    extend_bottom = extend_bottom or {}
    rects, labels = [], []

    # finger placement
    lefts, cursor = [], SD_WIDTH
    for index, (_, width) in enumerate(fingers):
        lefts.append(cursor + shifts.get(index, 0))
        cursor += width + SD_WIDTH
    rects.append((DIFF, 0, 0, cursor, ROW_TOP))

    # gates and their contacts
    for index, ((net, width), left) in enumerate(zip(fingers, lefts)):
        centre = left + width // 2
        rects.append((POLY, left, POLY_BOTTOM, left + width, POLY_TOP))
        if index in extend_bottom:
            rects.append((DIFF, left, -extend_bottom[index], left + width, 0))
        rects.append((LICON, centre - 50, 675, centre + 50, 775))
        rects.append((LI, centre - 70, 650, centre + 70, 800))
        labels.append((LI_LABEL, centre, 725, net))

    # source and drain straps
    edges = [0] + [edge for (_, width), left in zip(fingers, lefts) for edge in (left, left + width)]
    edges.append(cursor)
    for net, (start, end) in zip(nets, zip(edges[::2], edges[1::2])):
        centre = (start + end) // 2
        for layer in (LICON, MCON):
            rects.append((layer, centre - 50, 200, centre + 50, 300))
        rects.append((LI, centre - 80, 170, centre + 80, 330))
        rects.append((MET1, centre - 80, 150, centre + 80, 350))
        labels.append((MET1_PIN, centre, 250, net))
    return {"rects": rects, "labels": labels}


def resistor_row(segments, shifts=None, unjoined=()):
    """Vertical res_xhigh_po segments under one urpm row, joined in series on met1."""
    shifts = shifts or {}
    rects, labels = [], []
    lefts = [index * SEGMENT_PITCH + shifts.get(index, 0) for index in range(len(segments))]
    heads = {"bottom": -HEAD_LENGTH // 2, "top": BODY_LENGTH + HEAD_LENGTH // 2}

    # poly bars, body markers and head contacts
    for left in lefts:
        centre = left + SEGMENT_WIDTH // 2
        rects.append((POLY, left, -HEAD_LENGTH, left + SEGMENT_WIDTH, BODY_LENGTH + HEAD_LENGTH))
        rects.append((POLY_RES, left - MARKER_OVERHANG, 0, left + SEGMENT_WIDTH + MARKER_OVERHANG,
                      BODY_LENGTH))
        for y in heads.values():
            rects.append((LICON, centre - 50, y - 50, centre + 50, y + 50))
            rects.append((LI, centre - 100, y - 150, centre + 100, y + 150))
    rects.append((URPM, lefts[0] - 200, -HEAD_LENGTH - 200,
                  lefts[-1] + SEGMENT_WIDTH + 200, BODY_LENGTH + HEAD_LENGTH + 200))

    # series joins and terminal labels
    for name, (first_end, last_end) in RESISTOR_ENDS.items():
        first, last = [left + SEGMENT_WIDTH // 2
                       for left, segment in zip(lefts, segments) if segment == name]
        join = JOIN_SIDES[name]
        free = heads["top" if join == "bottom" else "bottom"]
        labels.append((LI_LABEL, first, free, first_end))
        labels.append((LI_LABEL, last, free, last_end))
        y = heads[join]
        for centre in (first, last):
            rects.append((MCON, centre - 50, y - 50, centre + 50, y + 50))
        if name not in unjoined:
            rects.append((MET1, first - 100, y - 150, last + 100, y + 150))
    return {"rects": rects, "labels": labels}


def frame(layer, inner, width, gap_side=None):
    left, bottom, right, top = inner
    sides = {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
        "right": (right, bottom, right + width, top),
    }
    rects = []
    for side, (x1, y1, x2, y2) in sides.items():
        if side == gap_side:
            middle = (y1 + y2) // 2
            rects.append((layer, x1, y1, x2, middle))
            rects.append((layer, x1, middle + RING_GAP, x2, y2))
        else:
            rects.append((layer, x1, y1, x2, y2))
    return rects


def ring(net="vss", inner=RING_FRAME, tap_gap=False, met1_gap=False):
    """A p-tap guard ring with a met1 ring on top, tied through one contact stack."""
    rects = frame(TAP, inner, RING_WIDTH, "left" if tap_gap else None)
    rects += frame(PSDM, inner, RING_WIDTH)
    rects += frame(MET1, inner, RING_WIDTH, "right" if met1_gap else None)

    # tap contact on the bottom side
    centre_x = (inner[0] + inner[2]) // 2
    centre_y = inner[1] - RING_WIDTH // 2
    for layer in (LICON, MCON):
        rects.append((layer, centre_x - 50, centre_y - 50, centre_x + 50, centre_y + 50))
    rects.append((LI, centre_x - 100, centre_y - 100, centre_x + 100, centre_y + 100))
    return {"rects": rects, "labels": [(MET1_PIN, centre_x, centre_y, net)]}


def combine(*parts):
    return {"rects": [rect for part in parts for rect in part["rects"]],
            "labels": [label for part in parts for label in part["labels"]]}

# a reference of two units in series (sref to nref to g) between the halves of M1
STACK_FINGERS = [("vss", 150), ("g", 150), ("g", 150), ("vss", 150), ("g", 150),
                 ("g", 150), ("vss", 150), ("g", 150), ("g", 150), ("vss", 150)]
STACK_NETS = ["s1", "s1", "d1", "s1", "sref", "nref", "g", "s1", "d1", "s1", "s1"]

MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

UNIT_SIDE = 10000
UNIT_PITCH = 13000
PLATE_OVER = 500
TOP_INSIDE = 500
ARRAY_MARGIN = 2000

# rows listed top first, D a dummy and A and B the two inputs in common centroid
CAP_ARRAY = ["DDDDDD",
             "DABBAD",
             "DBAABD",
             "DDDDDD"]
# top and bottom plate nets by letter, W a dummy with its top plate on the wrong net
CAP_PLATES = {"A": ("inp", "in_p"), "B": ("inn", "in_n"), "D": ("vss", "vss"),
              "E": ("inn", "out"), "F": ("inp", "fb_p"), "W": ("vdd", "vss")}

# Cf on two plate pairs at the outer columns, Cin in the middle
FEEDBACK_ARRAY = ["DDDDDD",
                  "DEAAFD",
                  "DFAAED",
                  "DDDDDD"]


def cap_array(rows, member_shifts=None, unit_shifts=None, sizes=None, pitch=(UNIT_PITCH, UNIT_PITCH)):
    """MiM units centred on a grid, one letter per position and a space where none is drawn.

    Column c and row r, counted from the bottom left, sit at (c, r) times the pitch. member_shifts
    moves every unit of a letter, unit_shifts and sizes (width, height) single positions.
    """
    member_shifts = member_shifts or {}
    unit_shifts = unit_shifts or {}
    sizes = sizes or {}
    rects, labels = [], []
    for index, letters in enumerate(rows):
        row = len(rows) - 1 - index
        for column, letter in enumerate(letters):
            if letter == " ":
                continue
            shift_x, shift_y = member_shifts.get(letter, (0, 0))
            extra_x, extra_y = unit_shifts.get((column, row), (0, 0))
            x = column * pitch[0] + shift_x + extra_x
            y = row * pitch[1] + shift_y + extra_y
            width, height = sizes.get((column, row), (UNIT_SIDE, UNIT_SIDE))
            left, bottom, right, top = x - width // 2, y - height // 2, x + width // 2, y + height // 2
            top_net, bottom_net = CAP_PLATES[letter]

            # bottom plate around the capm, top plate inside it
            rects.append((CAPM, left, bottom, right, top))
            rects.append((MET3, left - PLATE_OVER, bottom - PLATE_OVER, right + PLATE_OVER, top + PLATE_OVER))
            rects.append((MET4, left + TOP_INSIDE, bottom + TOP_INSIDE, right - TOP_INSIDE, top - TOP_INSIDE))
            labels.append((MET4_LABEL, x, y, top_net))
            labels.append((MET3_LABEL, left - PLATE_OVER // 2, y, bottom_net))
    return {"rects": rects, "labels": labels}


def cap_frame(rows, pitch=(UNIT_PITCH, UNIT_PITCH)):
    """Inner edge of a guard ring around an array drawn by cap_array."""
    reach = UNIT_SIDE // 2 + PLATE_OVER + ARRAY_MARGIN
    return (-reach, -reach, (len(rows[0]) - 1) * pitch[0] + reach, (len(rows) - 1) * pitch[1] + reach)


def replaced(rows, column, row, letter):
    """The array with the letter at column and row, counted from the bottom left, changed."""
    index = len(rows) - 1 - row
    letters = rows[index]
    return rows[:index] + [letters[:column] + letter + letters[column + 1:]] + rows[index + 1:]
