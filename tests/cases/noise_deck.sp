noise bench of the extracted case
.include noise_cells.spice
.include /nokit/models.spice
xdut inp inn 0 core
.end
