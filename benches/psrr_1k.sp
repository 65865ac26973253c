* supply rejection to the clamped bitline of one data path at 10 MHz, 64 drains on the bitline
.include $ROOT/build/benches/psrr_1k.spice
.end
