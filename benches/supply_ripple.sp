amidcoc supply ripple bench: 2 mVpp at 100 kHz on the supply after power-up, 30 dB, low range
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
.param dist=0 tdist=300u
.control
set settle_from = 300u
.endc
.include supply_disturb.inc
.end
