# made up
[[spec]]
name = "sysoff"
figure = "sysoffset.vsys_uv"
min = -100.0
max = 100.0
unit = "uV"
about = "systematic offset"
