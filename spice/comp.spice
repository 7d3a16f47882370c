* velt compensation current source
.include comp_open.spice

* close the loop: the amplifier senses the replica foot
.subckt comp vrefh vrefl pg pcg ng ncg ibias vdd vss
xc vrefh vrefl pg pcg ng ncg ibias vdd vss foot foot comp_open
.ends comp
