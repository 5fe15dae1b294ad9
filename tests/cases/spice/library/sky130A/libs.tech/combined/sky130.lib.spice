* tt holds a line the reader does not know, and ss has no .endl
.lib tt
.param corner_factor=1
.option scale=1e-6
.endl tt

.lib ss
.param corner_factor=1
