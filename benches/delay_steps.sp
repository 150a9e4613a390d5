* Delay steps of codes 0 to 15: the deskew ramp cut short, for the decoder of the low bits

.options klu
.include $ROOT/benches/fixtures/deskew_line.sp

.control
let top = 15
.include $ROOT/benches/fixtures/deskew_ramp.ctl

* figures
shell $ROOT/.venv/bin/python $ROOT/benches/deskew_figures.py --top 15
.endc
.end
