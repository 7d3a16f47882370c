* latch control pins held high (transparent, not cleared) through 1 kohm
vld ld_src 0 {vddd}
rld ld_src ld 1k
vrst rst_src 0 {vddd}
rrst rst_src rst_n 1k
