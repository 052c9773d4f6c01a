amidcoc supply ripple from power-up: 2 mVpp at 100 kHz on the supply from the start of its ramp, 30 dB, low range
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
* the ripple rides on the supply from t = 0, through the ramp and the settle pulse, to the end of
* the run; SETTLE is read over the tone's window
.param dist=0 tdist=0
.control
set settle_from = 500u
.endc
.include supply_disturb.inc
.end
