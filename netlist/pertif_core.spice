* ----------------------------------------------------------------------------
* pertif_core.spice   PERTIF core, the drawn block
* ----------------------------------------------------------------------------
* Hand-written.  make joins it with the leaf cells' netlists into
* build/core/pertif_core.spice, the schematic of the layout.
.subckt pertif_core VDDA VSSA IN Q IREF TRIM0 TRIM1 TRIM2 TRIM3 PD PRE FAST VBP VBPC
xbias   VDDA VSSA IREF PD PDB FAST VBPT VBCT VBP VBPC VBPB VBNB  pertif_bias
xtrim   VDDA VSSA VBPT VBCT TRIM0 TRIM1 TRIM2 TRIM3 IN R    pertif_trim
xbiquad IN Q VG R VSSA                                      pertif_biquad
xgbias  VDDA VSSA VBPT IREF R VG FAST VBPB VBNB              pertif_gbias
xpdsw   VDDA VSSA PD PRE IN Q PDB                           pertif_pdsw
.ends pertif_core
