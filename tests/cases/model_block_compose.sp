* composition case: a project include to inline and a data file to move into the run folder
.include cells/enabis_cell8t.spice
X1 bl blb wl wal vdd 0 enabis_cell8t
.control
op
wrdata curve.dat v(wl)
.endc
.end
