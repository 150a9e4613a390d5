* Slicer stand-in
.subckt rx_slicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bdecide decision vss v = {vdd/2} * (1 + tanh(200 * (v(inp) - v(inn))))
abridge [decision ck] [ddecision dck] standin_adc
alatch ddecision dck null null dq dqb standin_dff
aout [dq dqb] [q qb] standin_dac
.include digital.sp
.ends
