alcove_downconv line accuracy and settling, OUTP = 0.6 V and OUTN = 1.0 V

.param outp_level = 0.6
.param outn_level = 1.0
.include $ROOT/benches/downconv/case.inc
.end
