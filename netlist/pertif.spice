* ----------------------------------------------------------------------------
* pertif.spice   PERTIF top level
* ----------------------------------------------------------------------------
* Hand-written.  The core, pertif_core, is its own cell (pertif_core.spice);
* the other leaf cells come from the xschem schematics.

* ----------------------------------------------------------------------------
* Top level: core, output buffers, sequencer and its power gate
* ----------------------------------------------------------------------------
* The buffers' X and SG pins are joined here; they are apart only so that
* the stability bench can open the loop.  The sequencer is clocked from
* CLKS, the clock buffered on its own switched supply inside pertif_pgate.
.subckt pertif VDDA VSSA VDDD VSSD IN IREF TRIM0 TRIM1 TRIM2 TRIM3
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 CLK PD READY OUTP OUTN
xcore   VDDA VSSA IN Q IREF TRIM0 TRIM1 TRIM2 TRIM3 PD PRE FAST
+ VBP VBPC                                                          pertif_core
xbufp   VDDA VSSA VBP VBPC PD IN OUTP XP XP                         pertif_fvf
xbufn   VDDA VSSA VBP VBPC PD Q OUTN XN XN                          pertif_fvf
xpgate  VDDA VSSA VDDD VSSD PD VDDS RSTN PRE_SEQ FAST_SEQ READY_SEQ PRE FAST
+ READY CLK CLKS                                                    pertif_pgate
xseq    VDDS VSSD CLKS RSTN PD COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5
+ PRE_SEQ FAST_SEQ READY_SEQ                                        pertif_seq
.ends pertif
