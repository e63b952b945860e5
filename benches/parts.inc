* Blocks of iso_baseline for the benches that break into it
.include cells/iso_supply.spice
.include cells/iso_bias.spice
.include cells/iso_differentiator.spice
.include cells/iso_input_pair.spice
.include cells/iso_output_stage.spice
.include cells/iso_forward.spice
.include cells/iso_blr_ota.spice
.include cells/iso_slew_stage.spice
.include cells/iso_lowpass.spice
.include cells/iso_level_shift.spice
.include cells/iso_replica.spice
.include cells/iso_restorer.spice
.include cells/iso_mim_array.spice
.include cells/iso_wire_load.spice
