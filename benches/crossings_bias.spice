* ngspice keeps the first of two subcircuits of one name and warns of the second, so include this file
* through [spice] include, which comes ahead of the decks and their 20 uA fixtures of the same names.
* signoff supplies only the cells that a deck instantiates itself, so the cell's netlist is read here,
* inside a wrapper that keeps it from clashing with the copy that bench divider is given.
.subckt bias_cell en ibias15 ibias14 ibias13 ibias12 ibias11 ibias10 ibias9 ibias8 ibias7 ibias6 ibias5 ibias4
+ ibias3 ibias2 ibias1 ibias0 vdd vss
.include ../build/netlist/bias.spice
xbias en ibias15 ibias14 ibias13 ibias12 ibias11 ibias10 ibias9 ibias8 ibias7 ibias6 ibias5 ibias4
+ ibias3 ibias2 ibias1 ibias0 vdd vss bias
.ends bias_cell

* outputs as BIAS in benches/loop.py, the unused ones shorted
.subckt bias_oscillator vco buffer_out buffer_divider vdd
xbias vdd 0 0 0 0 buffer_divider buffer_out vco 0 0 0 0 0 0 0 0 0 vdd 0 bias_cell
.ends bias_oscillator

.subckt bias_pump pump vdd
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pump vdd 0 bias_cell
.ends bias_pump

.subckt bias_pump_cancel pump cancel vdd
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cancel pump vdd 0 bias_cell
.ends bias_pump_cancel

.subckt bias_pump_tdc pump tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 vdd
xbias vdd 0 0 0 0 0 0 0 tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 0 pump vdd 0 bias_cell
.ends bias_pump_tdc
