// ----------------------------------------------------------------------------
// seq_model_stand_in.sv   Empty stand-in for the filter model
// ----------------------------------------------------------------------------

module pertif_model;
endmodule
