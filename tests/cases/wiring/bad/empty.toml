# no cells
