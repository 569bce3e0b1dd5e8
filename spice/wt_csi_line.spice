* wt_csi_line: sixteen-tap current-starved line with the end cells of wt_line, no reference path

.subckt wt_csi_line g0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 vp vn vdd vss

* cs and c0 shape the gate's edge, c17 loads c16
xcs g0 cso vp vn vdd vss wt_csi
xc0 cso tap0 vp vn vdd vss wt_csi
xc1 tap0 tap1 vp vn vdd vss wt_csi
xc2 tap1 tap2 vp vn vdd vss wt_csi
xc3 tap2 tap3 vp vn vdd vss wt_csi
xc4 tap3 tap4 vp vn vdd vss wt_csi
xc5 tap4 tap5 vp vn vdd vss wt_csi
xc6 tap5 tap6 vp vn vdd vss wt_csi
xc7 tap6 tap7 vp vn vdd vss wt_csi
xc8 tap7 tap8 vp vn vdd vss wt_csi
xc9 tap8 tap9 vp vn vdd vss wt_csi
xc10 tap9 tap10 vp vn vdd vss wt_csi
xc11 tap10 tap11 vp vn vdd vss wt_csi
xc12 tap11 tap12 vp vn vdd vss wt_csi
xc13 tap12 tap13 vp vn vdd vss wt_csi
xc14 tap13 tap14 vp vn vdd vss wt_csi
xc15 tap14 tap15 vp vn vdd vss wt_csi
xc16 tap15 tap16 vp vn vdd vss wt_csi
xc17 tap16 tap17 vp vn vdd vss wt_csi

.ends wt_csi_line
