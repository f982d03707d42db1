v {xschem version=3.4.7 file_version=1.2
* device count case: two fets, one ignored fet, one misspelt symbol, and records that write no element
}
G {}
K {}
V {}
S {}
E {}
T {C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=text}} 0 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
spice_ignore=true}
C {sky130_fd_pr/nfet_01v9.sym} 600 0 0 0 {name=M4 W=0.42 L=0.15}
C {devices/code_shown.sym} 0 200 0 0 {name=s1 only_toplevel=false value="
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M9}
.option scale=1"}
