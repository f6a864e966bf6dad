# gs_fill_1 layout

gs::cell_begin gs_fill_1 1
gs::rails
gs::wells
