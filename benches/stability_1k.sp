* clamp loop stability of one data path, Tian's method at the bitline break, 64 drains on the bitline
.include $ROOT/build/benches/stability_1k.spice

* KLU: with four times the cells, the default solver's sixteen AC sweeps took three
* times as long (670 against 222 CPU seconds at tt, same margins)
.options klu
.end
