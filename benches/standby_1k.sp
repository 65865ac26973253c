* tatrom 1-kbit standby: power-down with the clock stopped, taken from idle and in a read of 0x0
.include $ROOT/build/benches/standby_1k.spice

* the first word of the 1-kbit read order, 0x0
.param zero_address=221
.end
