.subckt top vdd vss a b
xone vdd vss a b sketch
xtwo vdd vss a b sketch
xdrawn vdd vss a b drawn
.ends
