* code bits and mode through 1 kohm
* the deck drives node code_in with the code number in volts (a source or a sweep); each bit
* source gives 0 or vddd
bd9 d9_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/512) - 2*floor(floor(v(code_in)+0.5)/1024))
bd8 d8_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/256) - 2*floor(floor(v(code_in)+0.5)/512))
bd7 d7_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/128) - 2*floor(floor(v(code_in)+0.5)/256))
bd6 d6_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/64) - 2*floor(floor(v(code_in)+0.5)/128))
bd5 d5_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/32) - 2*floor(floor(v(code_in)+0.5)/64))
bd4 d4_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/16) - 2*floor(floor(v(code_in)+0.5)/32))
bd3 d3_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/8) - 2*floor(floor(v(code_in)+0.5)/16))
bd2 d2_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/4) - 2*floor(floor(v(code_in)+0.5)/8))
bd1 d1_src 0 v = {vddd}*(floor(floor(v(code_in)+0.5)/2) - 2*floor(floor(v(code_in)+0.5)/4))
bd0 d0_src 0 v = {vddd}*(floor(v(code_in)+0.5) - 2*floor(floor(v(code_in)+0.5)/2))
vmode mode_src 0 {vddd*mode}
rd9 d9_src d9 1k
rd8 d8_src d8 1k
rd7 d7_src d7 1k
rd6 d6_src d6 1k
rd5 d5_src d5 1k
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rmode mode_src mode 1k
