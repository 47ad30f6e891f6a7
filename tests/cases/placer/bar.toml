# bar: MP0's gate at boundary 2 joined to the inverter's at boundary 4, over the empty boundary 3
[cell]
class = "CORE"

[place]
sites = 5
shared = [4]

# n2 |MP1| VPWR |MP0| n1
[[place.chain]]
row = "p"
column = 0
devices = ["MP1", "MP0"]
start = "n2"

[[place.chain]]
row = "n"
column = 3
devices = ["MN0"]
start = "VGND"

[[place.chain]]
row = "p"
column = 3
devices = ["MP2"]
start = "VPWR"

[[place.bar]]
gates = [2, 4]
track = 4
column = 2
net = "n2"
