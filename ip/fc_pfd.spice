.subckt fc_pfd vdd vss en limit_en ref fb up upb dn dnb

* REFERENCE FLIP-FLOP
* Each input is buffered by two inverters, the first with a strong pull-down, so that the
* flip-flop sees the same edge from ref and from fb. fb comes from the divider with a slow top
* to its rise, and straight into the series stack it set dn 9 ps after up at tt (15 ps at ss)
* with the two pins level at vdd/2.
xui1p refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xui1n refn ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; trips low on the rising edge
xui2p refi refn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xui2n refi refn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1 ua rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 xu refi ua vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 xu rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fast reset keeps the logic share of the pulse small
xu4 yu xu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, ends the reset pulse
xu5 yu refi ub vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6 ub xu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7 yu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xu8p qu yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8n qu yu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE OUTPUT PAIR
* up is taken from qu through two inverters and upb from yu through one, and a latch on the
* inner nodes lines the two up before the equal final drivers. The pump's steering pairs
* respond to the start of each edge, so a complement that leaves the rail early turns into net
* charge.
xu9p uc qu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu9n uc qu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu10p up uc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu10n up uc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu11 ue yu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sized for zero net pump charge
xu12 ue yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu13p upb ue vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu13n upb ue vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu14p ue uc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inner latch
xu14n ue uc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu15p uc ue vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu15n uc ue vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK FLIP-FLOP
xdi1p fbn fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi1n fbn fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdi2p fbi fbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdi2n fbi fbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A dummy inverter on fbi holds fb back by about 6 ps at tt, 7 ps at ss and 5 ps at ff, which
* centres the static phase error over the lock window, from +0.8 to -21.5 ps at ss without it.
* Both inputs come through the same receiver, so the two paths see one edge and the load alone
* sets the skew, which follows the gate delays over the corners.
xdl1p fbl fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl1n fbl fbi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1 da rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 xd fbi da vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 xd rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd4 yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd5 yd fbi db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 db xd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 yd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xd8p qd yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd8n qd yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK OUTPUT PAIR
xd9p dc qd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd9n dc qd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd10p dn dc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd10n dn dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd11 de yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12 de yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd13p dnb de vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd13n dnb de vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd14p de dc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inner latch
xd14n de dc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15p dc de vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd15n dc de vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET PATH
* Each flip-flop drives the NAND of the reset delay (xr3 to xr5d) through an inverter of its
* own. A gate on yu and yd themselves loads the later of the two falling edges with its Miller
* charge, because the partner device is already on, and so pushes the set edges apart near zero
* offset. The PFD's gain then exceeds the pump's DC current, most with fast devices at 110 C.
xr1p ru yu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1n ru yu vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2p rd yd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2n rd yd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET DELAY
* The assert edge of d1 falls through the poly resistor into the rst gate. Added resistance
* lengthens the reset pulse by about 1.35 times as much at ss as at ff, against about 2:1 for
* the gates, because the resistor does not depend on the supply and little on temperature. The
* stages around the resistor are therefore wide and the resistor long, which brings the spread
* to about 1.6:1. The rst gate trips while d1 is still high,
* from a strong pull-up against a weak pull-down, and that trip point spreads less than a
* balanced one.
xr3 d1 ru vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4 d1 rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5a d1x ru ra vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives the resistor
xr5b ra rd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr5c d1x rd rb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; inputs swapped, same load on ru and rd
xr5d rb ru vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrd d1 d1x vss sky130_fd_pr__res_high_po w=0.69 l=5.0 ; about 2.9 kOhm
xr8 rst d1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; gate load is the delay capacitor
xr9 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr10 rst d1 rn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak pull-down
xr11 rn en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DN WIDTH LIMITER
* Without a reference edge dn would stay high until the watchdog drops en two fb cycles later.
* Once yd has stayed low past the timer (xl3s) with no reference edge, hold is set. It resets the
* feedback flip-flop and pulls d1 low, so that the reset holds both flip-flops and swallows the
* next reference edge. hold clears once ref has risen and is high while fb is low, which first
* happens after that edge, so a wide fb lead gives dn alone, cut short, and never an up pulse.
xl1p dn_seen yd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1n dn_seen yd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2p up_seen yu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same load on yu as on yd
xl2n up_seen yu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2c vss up_seen vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=2.0 ps=2.0 ; evens the gate load with dn_seen
xl11p up_clear up_seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise outlasts dn_seen's fall
xl11n up_clear up_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3p dn_wait dn_seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3n dn_wait dn_seen ls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3s ls vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; starves the fall, sets the limit
xl4p dn_long dn_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl4n dn_long dn_wait vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl5a fb_low fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5b fb_low fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holdb = NOR(dn_long AND dn_seen AND up_clear AND limit_en, hold)
* limit_en is the logic's lock. During acquisition a wide fb lead must keep its whole dn,
* because a cut dn with the next reference edge swallowed slows the pull-in by a window or
* more, so the limiter is armed only once lock has been declared.
* hold is set only while dn is still high and no reference edge has come since, because once
* both have come the normal reset runs and nothing would clear it.
xl6p hs hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl6q holdb dn_long hs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl6r holdb dn_seen hs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl6s holdb up_clear hs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl6v holdb limit_en hs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl6n holdb dn_long ha vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; wide stack, sets hold sooner
xl6o ha dn_seen hc vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl6t hc up_clear he vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl6u he limit_en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl6m holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* armed = ref seen low since hold was set. A reference stopped high must not clear hold at
* each fb fall, or every fb edge before holdover starts another cut dn.
xl16p ref_low ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl16n ref_low ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* armedb = NOT((hold AND ref_low) OR armed), armed = NOR(hold_n, armedb)
xl17a armedb hold ha2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl17b ha2 ref_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl17c armedb armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl17d ap hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl17e ap ref_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl17f armedb armed ap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl18a armed hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl18b armed armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl18c aq hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl18d armed armedb aq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
* clr = ref AND fb_low AND armed, OR en low, OR hold high for far longer than the 16 ns to
* holdover
xl7a cb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7b cb fb_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7k cb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7c cb ref hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7d hn fb_low hn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7l hn2 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7e clr cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7f clr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7g clr hold_lag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7h clr cb hm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl7i hm en hk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
xl7j hk hold_lag vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.32 ps=2.32
* hold = NOR(clr, holdb)
xl7p hp clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xl7q hold holdb hp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xl7n hold clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7o hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The timeout (over 45 ns at ff) only makes hold = 0 the one DC state, so that a run that
* starts with en high does not start held. Its inverter trips below the latch's threshold and
* its delay is an RC, which carries no current at DC.
xl13p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl13n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; trips near 0.55 V
xl14p hold_p hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl14n hold_p hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl15r hold_lag vdd hr vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with xl15s about 160 kOhm
xl15s hr vdd hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl15p hold_lag hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges within a cycle
xl15c vss hold_lag vss vss sky130_fd_pr__nfet_01v8 w=4 l=6.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 220 fF
* limit resets the feedback flip-flop at once, and pulls d1 under the rst gate's threshold
* against xr3 and xr4 so that the reset holds the reference flip-flop as well
xl8p limit holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xl8q limit holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl9n xd limit vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl9d xu vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same junction on xu as on xd
xl10n d1 limit hd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl10m hd en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LIMITER WIRE LOADS
* By the rule below, with the limiter's terminals added to yd, yu, xd, xu and d1.
cw_dn_seen dn_seen vss 2.45f
cw_up_seen up_seen vss 2.15f
cw_up_clear up_clear vss 1.85f
cw_dn_wait dn_wait vss 1.85f
cw_dn_long dn_long vss 1.85f
cw_fb_low fb_low vss 1.85f
cw_holdb holdb vss 4.30f
cw_hold hold vss 4.00f
cw_cb cb vss 2.45f
cw_clr clr vss 2.45f
cw_hold_n hold_n vss 3.40f
cw_ref_low ref_low vss 1.85f
cw_armed armed vss 3.40f
cw_armedb armedb vss 2.15f
cw_hold_p hold_p vss 1.55f
cw_hold_lag hold_lag vss 2.15f
cw_limit limit vss 1.85f
cw_yd_limiter yd vss 0.60f
cw_yu_limiter yu vss 0.60f
cw_xd_limiter xd vss 0.30f
cw_xu_limiter xu vss 0.30f
cw_d1_limiter d1 vss 0.30f

* WIRE LOADS
* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um
* where more than six terminals meet. Nodes inside a series stack share a diffusion and
* carry none.
cw_ru ru vss 2.15f
cw_rd rd vss 2.15f
cw_d1 d1 vss 1.85f
cw_d1x d1x vss 1.25f
cw_dc dc vss 3.70f
cw_de de vss 3.70f
cw_fbi fbi vss 2.45f
cw_fbl fbl vss 1.25f
cw_fbn fbn vss 1.85f
cw_qd qd vss 2.15f
cw_qu qu vss 2.15f
cw_refi refi vss 1.85f
cw_refn refn vss 1.85f
cw_rst rst vss 3.40f
cw_uc uc vss 3.70f
cw_ue ue vss 3.70f
cw_xd xd vss 1.85f
cw_xu xu vss 1.85f
cw_yd yd vss 4.00f
cw_yu yu vss 4.00f
.ends fc_pfd
