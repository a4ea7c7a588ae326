* Timing pulses per event for large heights in both ranges
.include bench/board.spice
.param ithreshold=3u
.param tfirst=600n tslot=600n twindow=540n

* SEQUENCE
* Reset is asserted for 50 ns, 400 ns after every slot's photon time. The
* threshold steps from 23.5 to 10 uA in slot 6, and the range and threshold
* change to the low range and 3 uA in slot 10. Slots 6, 10 and 11 hold no
* photon, so the bias lines settle before the next event.
Vreset reset_drive 0 pulse({vdd} 0 {tfirst - 150n} 1n 1n {tslot - 52n} {tslot})
Vrange range 0 pwl(0 {vdd} 6700n {vdd} 6701n 0)
Ishallow threshold 0 pwl(0 20.5u 4300n 20.5u 4301n 7u 6700n 7u 6701n 0)

* EVENTS
* Each event fires a branch of its own, named by its range and count.
xhigh_1 cathode anode sipm_fire n=1 tphoton=600n
xhigh_3 cathode anode sipm_fire n=3 tphoton=1200n
xhigh_8 cathode anode sipm_fire n=8 tphoton=1800n
xhigh_10 cathode anode sipm_fire n=10 tphoton=2400n
xhigh_20 cathode anode sipm_fire n=20 tphoton=3000n
xhigh_30 cathode anode sipm_fire n=30 tphoton=3600n
xhigh10u_3 cathode anode sipm_fire n=3 tphoton=4800n
xhigh10u_8 cathode anode sipm_fire n=8 tphoton=5400n
xhigh10u_30 cathode anode sipm_fire n=30 tphoton=6000n
xlow_1 cathode anode sipm_fire n=1 tphoton=7800n
xlow_3 cathode anode sipm_fire n=3 tphoton=8400n
xlow_8 cathode anode sipm_fire n=8 tphoton=9000n
xlow_20 cathode anode sipm_fire n=20 tphoton=9600n
xlow_40 cathode anode sipm_fire n=40 tphoton=10200n
xlow_60 cathode anode sipm_fire n=60 tphoton=10800n
xquiet cathode anode sipm_quiet n=155

* Steps up to 0.5 ns. With 1 ns steps the pulse counts were the same as
* with 100 ps and the peaks of vout agreed within 0.5% (tt), but the ff_cold
* run stopped on a time step too small 32 ns after the first photon.
.control
save v(vout) v(tpulse) v(vhold)
tran 0.5n 11400n
write large_pulses.raw v(vout) v(tpulse) v(vhold)
.endc
.end
