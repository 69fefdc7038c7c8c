alcove_downconv line accuracy and settling, OUTP = 0.45 V and OUTN = 1.15 V

.param outp_level = 0.45
.param outn_level = 1.15
.include $ROOT/benches/downconv/case.inc
.end
