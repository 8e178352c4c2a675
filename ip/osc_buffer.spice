* ----------------------------------------------------------------------------
* osc_buffer.spice    CS LO buffer pair into the mixer
* ----------------------------------------------------------------------------
.subckt osc_buffer tank_p tank_n lo_p lo_n nbias en vddh vss

* gain stages
* 70 uA a side, gm/ID near 15, about 25 fF on the tank
XMP     lo_p    tank_n  sp     vss   sg13_lv_nmos  w=10u   l=0.13u  ng=2
XMN     lo_n    tank_p  sn     vss   sg13_lv_nmos  w=10u   l=0.13u  ng=2

* loads, 2 kOhm in five equal segments a side
* pole near 1.1 GHz with 50 fF and the drain, gain about 1.05 at 1.5 GHz at tt
XRP1    lo_p    rp1     vss          rsil          w=0.5u  l=28.4u
XRP2    rp1     rp2     vss          rsil          w=0.5u  l=28.4u
XRP3    rp2     rp3     vss          rsil          w=0.5u  l=28.4u
XRP4    rp3     rp4     vss          rsil          w=0.5u  l=28.4u
XRP5    rp4     vddh    vss          rsil          w=0.5u  l=28.4u
XRN1    lo_n    rn1     vss          rsil          w=0.5u  l=28.4u
XRN2    rn1     rn2     vss          rsil          w=0.5u  l=28.4u
XRN3    rn2     rn3     vss          rsil          w=0.5u  l=28.4u
XRN4    rn3     rn4     vss          rsil          w=0.5u  l=28.4u
XRN5    rn4     vddh    vss          rsil          w=0.5u  l=28.4u

* source sinks from nbias
* sink sets the current, not the swing
XKP     sp      en      kp     vss   sg13_lv_nmos  w=10u   l=0.13u  ng=2
XIP     kp      nbias   vss    vss   sg13_lv_nmos  w=28u   l=2u     ng=28
XKN     sn      en      kn     vss   sg13_lv_nmos  w=10u   l=0.13u  ng=2
XIN     kn      nbias   vss    vss   sg13_lv_nmos  w=28u   l=2u     ng=28

* source bypass, 1 pF a side
XCP     sp      vss                  cap_cmim      w=26u   l=26u
XCN     sn      vss                  cap_cmim      w=26u   l=26u

.ends osc_buffer
