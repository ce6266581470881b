whole macro wake-up, a pattern whose rows and columns all differ
.include $ROOT/build/cases/permuted.params
.model gibor_seq_model d_cosim simulation="$ROOT/build/cosim/permuted.so" delay=1e-10
.include $ROOT/benches/wakeup.inc
.end
