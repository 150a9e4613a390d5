* Offset bench stand-ins with known thresholds
* front end: the CTLE output at a fixed level
.subckt rx_tia in out vdd vss
rin in vss 1meg
vout out vss 0.9
.ends
.subckt rx_ctle in out ctle2 ctle1 ctle0 vdd vss
vout out vss 0.9
.ends
.subckt io_esd pad vdd vss
rleak pad vss 1g
.ends

* rx_s2d: outn - outp is common_offset plus coarse_step a unit of the sign-and-magnitude coarse code (codes 15
* and 16 add none), both outputs behind 1 kohm
.subckt rx_s2d in cal coarse4 coarse3 coarse2 coarse1 coarse0 outp outn vdd vss
bmagnitude magnitude vss v = (8 * v(coarse3) + 4 * v(coarse2) + 2 * v(coarse1) + v(coarse0)) / {vdd}
bunits units vss v = v(coarse4) > {vdd} / 2 ? v(magnitude) : v(magnitude) - 15
bp rawp vss v = 0.9 - ({common_offset} + v(units) * {coarse_step}) / 2
bn rawn vss v = 0.9 + ({common_offset} + v(units) * {coarse_step}) / 2
rp rawp outp 1k
cp outp vss 30f
rn rawn outn 1k
cn outn vss 30f
.ends

* rx_slicer: decides inp - inn against a threshold that falls by trim_step a code from offset at code 32, and
* sits hysteresis/2 lower after a 1
.subckt rx_slicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bcode code vss v = (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / {vdd}
bdecide decision vss v = {vdd} * u(v(inp) - v(inn) - {even_offset} + (v(code) - 32) * {trim_step} + {hysteresis} * (v(q) / {vdd} - 0.5))
abridge [decision ck] [ddecision dck] standin_adc
alatch ddecision dck null null dq dqb standin_dff
aout [dq dqb] [q qb] standin_dac
.ends

.subckt rx_slicer_odd inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bcode code vss v = (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / {vdd}
bdecide decision vss v = {vdd} * u(v(inp) - v(inn) - {odd_offset} + (v(code) - 32) * {trim_step} + {hysteresis} * (v(q) / {vdd} - 0.5))
abridge [decision ck] [ddecision dck] standin_adc
alatch ddecision dck null null dq dqb standin_dff
aout [dq dqb] [q qb] standin_dac
.ends

.model standin_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=40p t_fall=40p)
.model standin_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
