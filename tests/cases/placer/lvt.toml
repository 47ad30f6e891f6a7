# lvt: the stack in columns 3 to 5, gates at boundaries 4 and 5; the tests add the other chains
[cell]
class = "CORE"

[place]
sites = 10

[[place.chain]]
row = "n"
column = 3
devices = ["MN0", "MN1"]
start = "Y"
