from pathlib import Path


def read_mag(path):
    """Rectangles of a saved Magic cell by layer, in internal units."""
    layers, layer = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            layers.setdefault(layer, []).append(tuple(int(value) for value in line.split()[1:]))
    return layers
