* Starting guesses for the operating point of the macro top (instance xdut):
* the working point at tt, 1.8 V, 27 C, rounded. With vg, va and vt alone,
* Newton's method and gmin stepping missed it in a mismatch draw of the
* untrimmed bench (tt sample 5) and fell back to a transient operating point.
.nodeset v(xdut.vg)={vdd-1.28} v(xdut.va)=0.7 v(xdut.vt)=0.7 v(xdut.vb)=0.7
+ v(xdut.run)={vdd} v(xdut.xstart.hold)=0
+ v(xdut.xibias.vgn)=0.53 v(xdut.xibias.vgp)={vdd-0.77}
+ v(xdut.xopamp.n1)={vdd-0.64} v(xdut.xopamp.n1d)={vdd-0.6}
