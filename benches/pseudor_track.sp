orcvi pseudo-resistor main string against its replica at code 32
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice
.include ../spice/orcvi_pseudor.spice
.include ../spice/orcvi_vi.spice

.include pseudor_string.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc VNODEA 0.709 0.819 0.005
let vab = v(a) - v(b)
let iab = -i(VNODEA)
let vrep = v(ictrl) - v(b)
let irep = i(VREP)
wrdata pseudor_track.dat vab iab vrep irep
.endc
.end
