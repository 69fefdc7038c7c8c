alcove_downconv line accuracy and settling, OUTP = 1.0 V and OUTN = 0.6 V

.param outp_level = 1.0
.param outn_level = 0.6
.include $ROOT/benches/downconv/case.inc
.end
