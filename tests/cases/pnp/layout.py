from cuecell.layout.pnp import centred_pattern, pnp_array


def one_to_eight(cell):
    def draw(devices, ports):
        return pnp_array(cell, devices, ports, members={"A": "Q1", "B": "Q8"},
                         pattern=centred_pattern(8), rail="VSS", set_name="Q")
    return draw


CELLS = {cell: one_to_eight(cell) for cell in ("seven_units", "two_singles", "mixed_sizes")}
