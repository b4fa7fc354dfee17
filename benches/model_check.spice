model_check: model block runs with the macro's AC carrier at every coarse code (band 2, fine 64)
* The post builds the model from the block files alone and compares its offsets against coarse
* code with those of the macro's own AC (model_full_<c>). Both come from the same 22 analyses
* (benches/model_blocks_run.spice).
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd

.control
set model_full
.endc

.include $ROOT/benches/model_blocks.spice

.control
echo "model_check_done = 1"
.endc
.end
