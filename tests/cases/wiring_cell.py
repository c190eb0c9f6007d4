import klayout.db as db

METAL1, METAL2, VIA1, CONT = (8, 0), (10, 0), (19, 0), (6, 0)
GATPOLY, POLYRES, RES = (5, 0), (128, 0), (24, 0)
LABEL2 = (10, 25)

SCHEMATIC = ".subckt wiring_case vdd out\n.ends wiring_case\n"


def draw(path, head_cuts=(2, 2), strap_width=0.4, labels=("vdd", "out")):
    """An rsil of 700 ohm (1 by 100 um) between two metal2 straps, each head reached through a
    square array of head_cuts Via1 cuts a side over a metal1 pad."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wiring_case")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # body and heads, drawn as the kit's rsil is
    box(POLYRES, 0, 0, 1, 100)
    box(RES, 0, 0, 1, 100)
    for bottom, sign in ((0, -1), (100, 1)):
        box(GATPOLY, 0, min(bottom, bottom + sign * 0.35), 1, max(bottom, bottom + sign * 0.35))
        box(CONT, 0.07, bottom + sign * 0.12 - 0.08, 0.93, bottom + sign * 0.12 + 0.08)

    # pads, cut arrays and straps
    for (bottom, sign), cuts, label in zip(((0, -1), (100, 1)), head_cuts, labels):
        side = cuts * 0.41 + 0.2
        edge = bottom + sign * 0.02
        far = edge + sign * side
        box(METAL1, 0.5 - side / 2, min(edge, far), 0.5 + side / 2, max(edge, far))
        box(METAL2, 0.5 - side / 2, min(edge, far), 0.5 + side / 2, max(edge, far))
        for row in range(cuts):
            for column in range(cuts):
                x = 0.5 - (cuts - 1) * 0.205 + column * 0.41
                y = edge + sign * (0.305 + row * 0.41)
                box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        strap_y = far + sign * 2.0
        box(METAL2, 0.5 - strap_width / 2, min(far, strap_y), 0.5 + strap_width / 2, max(far, strap_y))
        box(METAL2, -5, strap_y - strap_width / 2, 6, strap_y + strap_width / 2)
        if label:
            cell.shapes(layout.layer(*LABEL2)).insert(db.DText(label, db.DTrans(db.DVector(-4.8, strap_y))))
    layout.write(str(path))
    return path


def currents(path, figures, corner="ff_cold"):
    body = ", ".join(f"{name}={value:g}" for name, value in figures.items())
    path.write_text(f"currents {corner}: {body}\n")
    return path
