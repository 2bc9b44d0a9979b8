* two corners of a plain RC load
.lib light
c1 out 0 1p
.endl light

.lib heavy
c1 out 0 3p
.endl heavy
