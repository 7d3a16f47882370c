* Operating points of the whole macro: the latch's outputs and each level shifter's two latch
* nodes are held at the levels of .param ic_code and ic_mode, which the deck sets to its start
* state (.ic without uic: held while the operating point is solved, free in the transient).
* Without them every operating point is a gmin ramp through these bistable nodes, which failed
* at some codes and corners (design failures, F28).
.ic v(xdut.q9)={vddd*(floor(ic_code/512)-2*floor(ic_code/1024))} v(xdut.xa.xls9.x)={vdd*(1-(floor(ic_code/512)-2*floor(ic_code/1024)))} v(xdut.xa.xls9.y)={vdd*(floor(ic_code/512)-2*floor(ic_code/1024))}
.ic v(xdut.q8)={vddd*(floor(ic_code/256)-2*floor(ic_code/512))} v(xdut.xa.xls8.x)={vdd*(1-(floor(ic_code/256)-2*floor(ic_code/512)))} v(xdut.xa.xls8.y)={vdd*(floor(ic_code/256)-2*floor(ic_code/512))}
.ic v(xdut.q7)={vddd*(floor(ic_code/128)-2*floor(ic_code/256))} v(xdut.xa.xls7.x)={vdd*(1-(floor(ic_code/128)-2*floor(ic_code/256)))} v(xdut.xa.xls7.y)={vdd*(floor(ic_code/128)-2*floor(ic_code/256))}
.ic v(xdut.q6)={vddd*(floor(ic_code/64)-2*floor(ic_code/128))} v(xdut.xa.xls6.x)={vdd*(1-(floor(ic_code/64)-2*floor(ic_code/128)))} v(xdut.xa.xls6.y)={vdd*(floor(ic_code/64)-2*floor(ic_code/128))}
.ic v(xdut.q5)={vddd*(floor(ic_code/32)-2*floor(ic_code/64))} v(xdut.xa.xls5.x)={vdd*(1-(floor(ic_code/32)-2*floor(ic_code/64)))} v(xdut.xa.xls5.y)={vdd*(floor(ic_code/32)-2*floor(ic_code/64))}
.ic v(xdut.q4)={vddd*(floor(ic_code/16)-2*floor(ic_code/32))} v(xdut.xa.xls4.x)={vdd*(1-(floor(ic_code/16)-2*floor(ic_code/32)))} v(xdut.xa.xls4.y)={vdd*(floor(ic_code/16)-2*floor(ic_code/32))}
.ic v(xdut.q3)={vddd*(floor(ic_code/8)-2*floor(ic_code/16))} v(xdut.xa.xls3.x)={vdd*(1-(floor(ic_code/8)-2*floor(ic_code/16)))} v(xdut.xa.xls3.y)={vdd*(floor(ic_code/8)-2*floor(ic_code/16))}
.ic v(xdut.q2)={vddd*(floor(ic_code/4)-2*floor(ic_code/8))} v(xdut.xa.xls2.x)={vdd*(1-(floor(ic_code/4)-2*floor(ic_code/8)))} v(xdut.xa.xls2.y)={vdd*(floor(ic_code/4)-2*floor(ic_code/8))}
.ic v(xdut.q1)={vddd*(floor(ic_code/2)-2*floor(ic_code/4))} v(xdut.xa.xls1.x)={vdd*(1-(floor(ic_code/2)-2*floor(ic_code/4)))} v(xdut.xa.xls1.y)={vdd*(floor(ic_code/2)-2*floor(ic_code/4))}
.ic v(xdut.q0)={vddd*(floor(ic_code/1)-2*floor(ic_code/2))} v(xdut.xa.xls0.x)={vdd*(1-(floor(ic_code/1)-2*floor(ic_code/2)))} v(xdut.xa.xls0.y)={vdd*(floor(ic_code/1)-2*floor(ic_code/2))}
.ic v(xdut.qmode)={vddd*ic_mode} v(xdut.xa.xlsm.x)={vdd*(1-ic_mode)} v(xdut.xa.xlsm.y)={vdd*ic_mode}
