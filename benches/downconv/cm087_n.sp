alcove_downconv line accuracy and settling, OUTP = 0.7825 V and OUTN = 0.9575 V

* The woken macro's outputs sit at 0.81 to 0.87 V over the corners, and the
* corner does not tell the deck where, so both ends of that range run at every
* corner with the outputs 175 mV apart (+-5 mV at the input).

.param outp_level = 0.7825
.param outn_level = 0.9575
.include $ROOT/benches/downconv/case.inc
.end
