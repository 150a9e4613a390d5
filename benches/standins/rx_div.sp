* Receive divider stand-in
.subckt rx_div ck rst ck250 ck125 vdd vss
abridge [ck rst] [dck drst] standin_adc
adiv2 d2b dck null drst d2 d2b standin_dff
adiv4 d4b d2 null drst d4 d4b standin_dff
adiv8 d8b d4 null drst d8 d8b standin_dff
aout [d4 d8] [ck250 ck125] standin_dac
.include digital.sp
.ends
