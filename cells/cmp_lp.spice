.subckt cmp_lp vdd vss outp outn cip cin lp

* lp high: first-order low pass, tau = Rl Cl near 50 ns
* lp low: bypassed, the comparator on the outputs
* inverter: minimum, it drives four gates
xinv_n lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p lpb lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* series resistors, 192 squares of rppd: some 50 kOhm
* 29 nV/rtHz, under a tenth of the ~0.5 uV/rtHz at stage 2's output (stage 1's, amplified)
xrlp outp cip vss rppd w=0.5u l=96u b=0
xrln outn cin vss rppd w=0.5u l=96u b=0

* shunt MIMs, 1 pF: the StrongARM's kickback a few mV at most
xclp cip cbp cap_cmim w=26u l=26u
xcln cin cbn cap_cmim w=26u l=26u

* bottom plates to vss while lp, else floating
* ~1 kOhm: its zero with the MIM far above the 3 MHz pole
xsbp cbp lp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xsbn cbn lp vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* bypass gates, open while lp
* a few kOhm against the StrongARM's ~0.1 pF: well under a ns
xbpn outp lpb cip vss sg13_lv_nmos w=2u l=0.13u ng=2
xbpp outp lp cip vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbnn outn lpb cin vss sg13_lv_nmos w=2u l=0.13u ng=2
xbnp outn lp cin vdd sg13_lv_pmos w=4u l=0.13u ng=2

* wire estimates, ~0.12 fF/um: lpb to the four gates ~10 um, each bottom plate to its switch ~5 um
cwlb lpb vss 1.2f
cwbp cbp vss 0.6f
cwbn cbn vss 0.6f
.ends cmp_lp
