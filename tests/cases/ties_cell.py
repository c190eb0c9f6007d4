import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def draw(path, nactiv=(), pactiv=(), nwell=(), name="ties_case", contacts=True):
    """A cell of N+ active boxes, pSD-covered active boxes, each with a contact at its centre
    unless contacts is False, and NWell boxes, each (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in ((ACTIV, nactiv), (ACTIV, pactiv), (PSD, pactiv), (NWELL, nwell)):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x1, y1, x2, y2 in pactiv if contacts else ():
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        cell.shapes(layout.layer(*CONT)).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    layout.write(str(path))
    return path
