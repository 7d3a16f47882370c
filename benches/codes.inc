* static code and mode inputs through 1 kohm
vd9 d9_src 0 {vddd*(floor(code/512)-2*floor(code/1024))}
vd8 d8_src 0 {vddd*(floor(code/256)-2*floor(code/512))}
vd7 d7_src 0 {vddd*(floor(code/128)-2*floor(code/256))}
vd6 d6_src 0 {vddd*(floor(code/64)-2*floor(code/128))}
vd5 d5_src 0 {vddd*(floor(code/32)-2*floor(code/64))}
vd4 d4_src 0 {vddd*(floor(code/16)-2*floor(code/32))}
vd3 d3_src 0 {vddd*(floor(code/8)-2*floor(code/16))}
vd2 d2_src 0 {vddd*(floor(code/4)-2*floor(code/8))}
vd1 d1_src 0 {vddd*(floor(code/2)-2*floor(code/4))}
vd0 d0_src 0 {vddd*(code-2*floor(code/2))}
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
