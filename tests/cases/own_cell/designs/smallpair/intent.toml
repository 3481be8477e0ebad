# Ring, matched set and partner nets of the small pair

[[ring]]
cell = "smallpair"
name = "substrate"
kind = "substrate"
net = "VSS"
protects = "gates"

# Units count gates, so each side has eight, and the row has one dummy finger at each end
[[match]]
cell = "smallpair"
name = "pair"
kind = "gates"
groups = { A = { gate = "INP", drain = "DP" }, B = { gate = "INN", drain = "DN" } }
units = { A = 8, B = 8 }
dummies = { net = "VSS", count = 2 }

[[balance]]
cell = "smallpair"
name = "drains"
partners = [["DP", "DN"], ["INP", "INN"]]
limit_ff = 0.1
