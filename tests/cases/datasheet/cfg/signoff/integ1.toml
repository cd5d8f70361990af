# made up
[[spec]]
name = "settle"
figure = "settle.t_ns"
max = 200.0
unit = "ns"
about = "settle"
