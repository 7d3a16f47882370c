* velt carry dnl
.include ../spice/velt_analog.spice

.param cload=50p

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrh refh 0 2.5
rrh refh vrefh 100
vrl refl 0 0.5
rrl refl vrefl 100

* code and mode inputs through 1 kohm, fast mode
vd9 s9 0 0
vd8 s8 0 0
vd7 s7 0 0
vd6 s6 0 0
vd5 s5 0 0
vd4 s4 0 0
vd3 s3 0 0
vd2 s2 0 0
vd1 s1 0 0
vd0 s0 0 0
vmode smode 0 {vddd}
rd9 s9 d9 1k
rd8 s8 d8 1k
rd7 s7 d7 1k
rd6 s6 d6 1k
rd5 s5 d5 1k
rd4 s4 d4 1k
rd3 s3 d3 1k
rd2 s2 d2 1k
rd1 s1 d1 1k
rd0 s0 d0 1k
rmode smode mode 1k

xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog

* load, varactor stand-in
rload out vcap 1k
cl vcap 0 {cload}

.control
set numdgt=12
set dot = "."
set exponent = "e-3"
shell rm -f carry.txt

* read the code level; keep it as a variable, since each op starts a new plot
op
let level = v(vddd)
set level = $&level

* set the bias cell's master resistor and nominal current
set rmaster = 33.0e3
set inominal = 2.5e-6

* run the end codes, then each carry pair 16k-1, 16k
foreach code 0 1023 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255 256 271 272 287 288 303 304 319 320 335 336 351 352 367 368 383 384 399 400 415 416 431 432 447 448 463 464 479 480 495 496 511 512 527 528 543 544 559 560 575 576 591 592 607 608 623 624 639 640 655 656 671 672 687 688 703 704 719 720 735 736 751 752 767 768 783 784 799 800 815 816 831 832 847 848 863 864 879 880 895 896 911 912 927 928 943 944 959 960 975 976 991 992 1007 1008

  * set the code bits
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let weight = 2^$bit
    let value = $level * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vd$bit dc = $&value
  end
  op

  * check bias, sense and buffer before the code counts
  let imaster_ratio = v(xdut.xa.xbias.nr) / $rmaster / $inominal
  let foot_error = v(xdut.xa.xcomp.foot) - v(vrefl)
  let out_error = v(out) - v(xdut.xa.dac)
  let vdac = v(xdut.xa.dac)

  * spell vdac to the nanovolt, since echo rounds to six digits
  let millivolts = floor(vdac * 1e3)
  let micro = floor((vdac * 1e3 - millivolts) * 1e3)
  let nano = floor(((vdac * 1e3 - millivolts) * 1e3 - micro) * 1e3)
  set mvtext = "$&millivolts"
  set microtext = "$&micro"
  if micro < 100
    set microtext = "0$&micro"
  end
  if micro < 10
    set microtext = "00$&micro"
  end
  set nanotext = "$&nano"
  if nano < 100
    set nanotext = "0$&nano"
  end
  if nano < 10
    set nanotext = "00$&nano"
  end
  echo "check $code imaster_ratio $&imaster_ratio foot_error $&foot_error out_error $&out_error"
  if imaster_ratio > 0.5
    if imaster_ratio < 2
      if abs(foot_error) < 0.1
        if abs(out_error) < 0.05
          echo "$code $mvtext$dot$microtext$nanotext$exponent" >> carry.txt
        end
      end
    end
  end
end
.endc
.end
