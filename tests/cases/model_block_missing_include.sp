* composition case: an include that the project does not hold
.include build/nokit/enabis_none.spice
.end
