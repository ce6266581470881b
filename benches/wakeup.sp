whole macro wake-up, checkerboard with marginal cells
.include $ROOT/build/cases/checkerboard.params
.model gibor_seq_model d_cosim simulation="$ROOT/build/cosim/checkerboard.so" delay=1e-10
.include $ROOT/benches/wakeup.inc
.end
