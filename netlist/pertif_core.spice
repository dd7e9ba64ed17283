* ----------------------------------------------------------------------------
* pertif_core.spice   PERTIF core, the drawn block
* ----------------------------------------------------------------------------
* Hand-written.  make joins it with the leaf cells' netlists into
* build/core/pertif_core.spice, the schematic of the layout.
* FAST is a port for the bias's boost and goes nowhere yet.
.subckt pertif_core VDDA VSSA IN Q IREF TRIM0 TRIM1 TRIM2 TRIM3 PD PRE FAST VBP VBPC
xbias   VDDA VSSA IREF PD PDB PRE VBPT VBCT VBP VBPC        pertif_bias
xtrim   VDDA VSSA VBPT VBCT TRIM0 TRIM1 TRIM2 TRIM3 IN R    pertif_trim
xbiquad IN Q VG R VSSA                                      pertif_biquad
xgbias  VDDA VSSA VBPT IREF R VG                            pertif_gbias
xpdsw   VDDA VSSA PD PRE IN Q PDB                           pertif_pdsw
.ends pertif_core
