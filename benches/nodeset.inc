* Operating-point guesses

* Start Newton near the working point at tt, 1.8 V and 27 C. With vg, va and vt alone, gmin and
* source stepping missed it in one mismatch draw (untrimmed, tt sample 5), so vb, the bias gates
* and the op-amp's first stage are set too.
.nodeset v(xdut.vg)={vdd-1.28} v(xdut.va)=0.7 v(xdut.vt)=0.7 v(xdut.vb)=0.7
+ v(xdut.run)={vdd} v(xdut.xstart.hold)=0
+ v(xdut.xibias.vgn)=0.53 v(xdut.xibias.vgp)={vdd-0.77}
+ v(xdut.xopamp.n1)={vdd-0.64} v(xdut.xopamp.n1d)={vdd-0.6}
