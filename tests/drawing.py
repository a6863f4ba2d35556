# Shape helpers for the primitive tests


def corners(shapes):
    return [value for _, rect in shapes.paints for value in (rect.x0, rect.y0, rect.x1, rect.y1)]


def rects(shapes, *layers):
    return [rect for layer, rect in shapes.paints if layer in layers]
