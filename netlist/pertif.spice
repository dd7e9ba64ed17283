* ----------------------------------------------------------------------------
* pertif.spice   PERTIF assembly, core and top level
* ----------------------------------------------------------------------------
* Hand-written.  The leaf cells come from the xschem schematics.

* ----------------------------------------------------------------------------
* Core: bias, trim DAC, biquad, gate bias, power-down switches
* ----------------------------------------------------------------------------
.subckt pertif_core VDDA VSSA IN Q IREF TRIM0 TRIM1 TRIM2 TRIM3 PD PRE VBP VBPC
xbias   VDDA VSSA IREF PD PDB PRE VBPT VBCT VBP VBPC        pertif_bias
xtrim   VDDA VSSA VBPT VBCT TRIM0 TRIM1 TRIM2 TRIM3 IN R    pertif_trim
xbiquad IN Q VG R VSSA                                      pertif_biquad
xgbias  VDDA VSSA VBPT IREF R VG                            pertif_gbias
xpdsw   VDDA VSSA PD PRE IN Q PDB                           pertif_pdsw
.ends pertif_core

* ----------------------------------------------------------------------------
* Top level: core, output buffers, sequencer and its power gate
* ----------------------------------------------------------------------------
* The buffers' X and SG pins are joined here; they are apart only so that
* the stability bench can open the loop.  The sequencer is clocked from
* CLKS, the clock buffered on its own switched supply inside pertif_pgate.
.subckt pertif VDDA VSSA VDDD VSSD IN IREF TRIM0 TRIM1 TRIM2 TRIM3
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 CLK PD READY OUTP OUTN
xcore   VDDA VSSA IN Q IREF TRIM0 TRIM1 TRIM2 TRIM3 PD PRE VBP VBPC  pertif_core
xbufp   VDDA VSSA VBP VBPC PD IN OUTP XP XP                         pertif_fvf
xbufn   VDDA VSSA VBP VBPC PD Q OUTN XN XN                          pertif_fvf
xpgate  VDDA VSSA VDDD VSSD PD VDDS RSTN PRE_SEQ READY_SEQ PRE READY
+ CLK CLKS                                                          pertif_pgate
xseq    VDDS VSSD CLKS RSTN PD COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5
+ PRE_SEQ READY_SEQ                                                 pertif_seq
.ends pertif
