* Prebias stand-in
* The stand-in mirror has no diode gate to bring down, so the cell does nothing.
.subckt prebias vdd vss en sense dfuse dref
.ends prebias
