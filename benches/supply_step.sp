amidcoc supply step bench: a 10 mV step in 1 us on the supply after power-up, 30 dB, low range
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
.param dist=1 tdist=300u
.control
set settle_from = 300u
.endc
.include supply_disturb.inc
.end
