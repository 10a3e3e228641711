* ------------------------------------------------------------------
* tia_core.spice    drawn core, both gain stages and feedback
* ------------------------------------------------------------------
.subckt tia_core inp inn o2p o2n outp outn ld0 ld1 ld2 fb0 fb1 fb2 cmctl ntail pwell vdd vss

xs1    inp inn o1p o1n ld0 ld1 ld2 ntail pwell vdd vss tia_stage1
xs2    o1p o1n o2p o2n cmctl vdd vss                   tia_stage2
xfbp   inp outn fb0 fb1 fb2 vdd vss                    tia_feedback
xfbn   inn outp fb0 fb1 fb2 vdd vss                    tia_feedback

.ends
