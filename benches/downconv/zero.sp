alcove_downconv line accuracy and settling, OUTP = 0.8 V and OUTN = 0.8 V

.param outp_level = 0.8
.param outn_level = 0.8
.include $ROOT/benches/downconv/case.inc
.end
