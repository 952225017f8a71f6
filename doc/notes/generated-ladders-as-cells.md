# Generated ladders were not seen by the sign-off run

The tank line and the buffer stubs were first given to the sign-off configuration as `[spice] include` files. The sign-off run refused every bench with "the schematic of vco_buffer has no .subckt buffer_series_line", because it resolves a cell's subcircuits from the listed cells and the kit only. The generated files are now listed as cells of their own (`tank_line`, `buffer_series_line`, `buffer_shunt_stub`), with `layout = ""`, since the line is modelled and never drawn.
