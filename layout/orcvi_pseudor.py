NAME = "orcvi_pseudor"


def draw(layout):
    return layout.create_cell(NAME)
