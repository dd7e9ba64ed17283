* ----------------------------------------------------------------------------
* pertif_layout_parts.spice   Drawn parts of the core, for layout checks
* ----------------------------------------------------------------------------
* Appended to the leaf netlists without their wire-load capacitors.  The
* core here holds only the parts drawn so far, so the nets that the bias
* and the trim DAC will drive are ports.

.subckt pertif_filter IN Q VG R VDDA VSSA VBP VBN
xbiquad IN Q VG R VSSA                        pertif_biquad
xgbias  VDDA VSSA VBP VBN R VG                pertif_gbias
.ends pertif_filter

.subckt pertif_core VDDA VSSA IN Q IREF PD PRE VBP PDB R
xbiquad IN Q VG R VSSA                        pertif_biquad
xgbias  VDDA VSSA VBP IREF R VG               pertif_gbias
xpdsw   VDDA VSSA PD PRE IN Q PDB             pertif_pdsw
.ends pertif_core
