import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, nactiv=(), pactiv=(), nwell=(), name="ties_case"):
    """A cell of N+ active boxes, pSD-covered active boxes and NWell boxes, each (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in ((ACTIV, nactiv), (ACTIV, pactiv), (PSD, pactiv), (NWELL, nwell)):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path
