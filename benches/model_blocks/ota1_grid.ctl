
* OTA1 STATIC ERROR against output swing and pin current
* Tight tolerances, because the nonlinear part of the summing-node error is a few uV.
option reltol = 1e-5
option vntol = 1e-9
alter vinject dc = 1
dc vindex 0 @GRID_LAST@ 1
let swing = v(x1p) - v(x1n)
let current = i(vo1p) - i(vo1n)
let error = v(s1p) - v(s1n)
let pin_current = v(itarget)
wrdata ota1_grid.dat swing current error pin_current
alter vinject dc = 0
option reltol = 1e-3
option vntol = 1e-6
