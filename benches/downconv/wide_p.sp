alcove_downconv line accuracy and settling, OUTP = 1.15 V and OUTN = 0.45 V

.param outp_level = 1.15
.param outn_level = 0.45
.include $ROOT/benches/downconv/case.inc
.end
