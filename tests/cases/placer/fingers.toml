# fingers: chains only, with no contacts or pins
[cell]
class = "CORE"

# MN0 may take 5 fingers and MP0 3 before they leave the cell or reach MP1
[place]
sites = 6

[[place.chain]]
row = "n"
column = 0
devices = ["MN0"]
start = "VGND"

[[place.chain]]
row = "p"
column = 0
devices = ["MP0"]
start = "VPWR"

[[place.chain]]
row = "p"
column = 4
devices = ["MP1"]
start = "VPWR"
