* Deskew delay line: code ramp in steady state

.options klu

.include $ROOT/benches/fixtures/deskew_line.sp

.control
let top = 127
.include $ROOT/benches/fixtures/deskew_ramp.ctl

* figures
shell $ROOT/.venv/bin/python $ROOT/benches/deskew_figures.py --top 127
.endc
.end
