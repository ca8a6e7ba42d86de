.subckt cmp_lp vdd vss outp outn cip cin lp

* lp high: first-order low pass, tau = Rl Cl near 50 ns
* lp low: bypassed, the comparator on the outputs
xinv_n lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p lpb lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* series resistors, 192 squares of rppd: some 50 kOhm
* noise 29 nV/rtHz, a tenth of a stage's output noise density
xrlp outp cip vss rppd w=0.5u l=96u b=0
xrln outn cin vss rppd w=0.5u l=96u b=0

* shunt MIMs, 1 pF: the StrongARM's kickback a few mV at most
xclp cip cbp cap_cmim w=26u l=26u
xcln cin cbn cap_cmim w=26u l=26u

* bottom plates to vss while lp, else floating
xsbp cbp lp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xsbn cbn lp vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* bypass gates, open while lp
xbpn outp lpb cip vss sg13_lv_nmos w=2u l=0.13u ng=2
xbpp outp lp cip vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbnn outn lpb cin vss sg13_lv_nmos w=2u l=0.13u ng=2
xbnp outn lp cin vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends cmp_lp
