* ------------------------------------------------------------------
* frontend.inc    photodiode, load and pin drivers for every bench
* ------------------------------------------------------------------

* supply, ramped from vdd0 and dipped to vdip at tdip only by the start-up bench
.param tdip=1e6 vdip=0
vdd vdd 0 dc {vdd} pwl(0 {vdd0} {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+11u} {vdip} {tdip+12u} {vdd})

* photodiode, current source ipd from pdk to ground set by the deck
cpd   pdk   0     0.5p
lpd   pdk   pdo   1.5n
lchp  pdo   chp   10u
rchp  chp   pdbias 209                                                 $ Q of 30 at 100 MHz
ccp   pdo   pdc   10n
vinp  pdc   inp   0                                                    $ input current probe

* matched dummy on the other input
cpdd  pdkd  0     0.5p
lpdd  pdkd  pdod  1.5n
lchn  pdod  chn   10u
rchn  chn   pdbias 209
ccn   pdod  pdcd  10n
vinn  pdcd  inn   0

* photodiode bias, 3.3 V unless the deck ramps it over tbias
vpdb  pdbias 0 pwl(0 {vpd0} {tpd} {vpd0} {tpd+tbias} 3.3)

* load, the equalizer input
rload outp  outn  200
clp   outp  0     0.3p
cln   outn  0     0.3p
chp   outp  0     {chold}                                              $ AC ground for the input capacitance run
chn   outn  0     {chold}

* reference current
iiref 0     iref  {iref_dc}
riref iref  0     10meg                                                $ source resistance of the bench reference

* code pins through 1 kohm
vc0   cs0   0     pwl(0 {vdd*b0} {tcode} {vdd*b0} {tcode+100p} {vdd*n0})
vc1   cs1   0     pwl(0 {vdd*b1} {tcode} {vdd*b1} {tcode+100p} {vdd*n1})
vc2   cs2   0     pwl(0 {vdd*b2} {tcode} {vdd*b2} {tcode+100p} {vdd*n2})
rc0   cs0   c0    1k
rc1   cs1   c1    1k
rc2   cs2   c2    1k

