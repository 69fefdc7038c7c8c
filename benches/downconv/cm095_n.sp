alcove_downconv line accuracy and settling, OUTP = 0.8625 V and OUTN = 1.0375 V

* the top of the port table's output common mode, outputs 175 mV apart

.param outp_level = 0.8625
.param outn_level = 1.0375
.include $ROOT/benches/downconv/case.inc
.end
