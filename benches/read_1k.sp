* tatrom 1-kbit read: eight words under supply ripple at the 25 MHz read cycle
.include $ROOT/build/benches/read_1k.spice

* every corner takes the power-down start from the settled power-down state, since
* no 1-kbit row judges standby with the clock running
.param standby_window=0
.end
