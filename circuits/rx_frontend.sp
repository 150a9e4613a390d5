* Receiver front end
.subckt rx_frontend in out tia_out ctle2 ctle1 ctle0 vdd vss

* transimpedance stage
xtia in tia_out vdd vss rx_tia

* equalizer
xctle tia_out out ctle2 ctle1 ctle0 vdd vss rx_ctle
.ends rx_frontend
