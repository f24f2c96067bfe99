#!/usr/bin/env python3
"""tspc_div4 and div678: writes xschem/tspc_div4.sch, div678.sch and their .sym
(python3 xschem/gen/tspc_div4_div678.py from the repository root)."""
import xsch
class Sch:
    def __init__(s,bx,by): s.lines=[xsch.banner(__file__,bx,by)]; s.nl=0
    def lab(s,x,y,net,left=False):
        s.nl+=1
        s.lines.append(xsch.lab_pin(x,y,net,s.nl,left))
    def mos(s,kind,name,x,y,W,d,g,src,b,note=None,L=0.15):
        model = "nfet_01v8" if kind=="n" else "pfet_01v8"
        s.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}"%(model,x,y,xsch.mos_attr(name,L,W,1,model)))
        dy = -30 if kind=="n" else 30
        s.lab(x+20,y+dy,d); s.lab(x+20,y-dy,src); s.lab(x+20,y,b); s.lab(x-20,y,g,left=True)
        if note: s.text(x+80,y-8,note)
    def cell(s,sym,name,x,y,pins,extra=""):
        # pins: list of (dx,dy,net,left)
        s.lines.append("C {sky130_stdcells/%s.sym} %d %d 0 0 {name=%s %s %s}"%(sym,x,y,name,xsch.STDCELL,extra))
        for dx,dy,net in pins: s.lab(x+dx,y+dy,net,left=dx<0)
    def port(s,kind,x,y,net):
        s.nl+=1
        s.lines.append(xsch.port(kind,x,y,s.nl,net))
    def text(s,x,y,t,size=0.2):
        s.lines.append(xsch.text(t,x,y,size))
    def write(s,name): xsch.write(name,"\n".join(xsch.SCH_HEAD+s.lines)+"\n")

# ---------------- tspc_div4 ----------------
s=Sch(-420,-470)
s.port("ipin",-400,-200,"CLK"); s.port("opin",-400,-170,"OUT")
s.port("iopin",-400,-120,"VDD"); s.port("iopin",-400,-90,"VSS")
s.text(-420,-420,"tspc_div4: CLK -> inverter -> TSPC /2 (A) -> inverter -> TSPC /2 (B) -> inverter -> OUT = CLK/4",0.3)
s.text(-420,-380,"Each /2 is a positive-edge TSPC flip-flop (precharged stages 1-3) whose stage-3 output is fed back to its D: one bit, no illegal state, no reset.",0.25)
s.text(-420,-350,"Counts right from 20 MHz to 4.6 GHz at ss_hot (5.5 GHz tt, 7 GHz ff_cold) with these near-minimum sizes, 2.5x over the 1.8 GHz asked; wider devices only add power (57 uW at 1.2 GHz, tt).",0.25)
# input inverter
x=0
s.mos("p","MI2",x,-120,0.84,"CKA","CLK","VDD","VDD","buffers the converter: ~2 fF on CLK")
s.mos("n","MI1",x,60,0.42,"CKA","CLK","VSS","VSS","p 2x n: equal edges")
def tspc(pfx,x0,ck,q):
    X=pfx+"X"; Y=pfx+"Y"; P1=pfx+"P1"; N2=pfx+"N2"; N3=pfx+"N3"
    s.text(x0-20,-300,"stage %s: D = %s (own output, so it toggles)"%(pfx[-1],q))
    # column 1: X = not D while clock low
    s.mos("p",pfx+"1",x0,-200,0.63,P1,q,"VDD","VDD","D pull-up, stacked with the clock pmos")
    s.mos("p",pfx+"2",x0,-80,0.63,X,ck,P1,"VDD","0.63: 1.5x n for the 2-high stack")
    s.mos("n",pfx+"3",x0,60,0.42,X,q,"VSS","VSS","minimum n: X only drives one gate")
    # column 2: Y precharged high while clock low, evaluates not X at clock high
    x1=x0+360
    s.mos("p",pfx+"4",x1,-200,0.63,Y,ck,"VDD","VDD","precharge of Y")
    s.mos("n",pfx+"5",x1,-60,0.52,Y,X,N2,"VSS","2-high n stack: 0.52")
    s.mos("n",pfx+"6",x1,80,0.52,N2,ck,"VSS","VSS","clocked foot")
    # column 3: output = not Y while clock high, held while clock low
    x2=x1+360
    s.mos("p",pfx+"7",x2,-200,0.63,q,Y,"VDD","VDD","pulls Q up when Y falls")
    s.mos("n",pfx+"8",x2,-60,0.52,q,ck,N3,"VSS","clocked, top of the stack")
    s.mos("n",pfx+"9",x2,80,0.52,N3,Y,"VSS","VSS","2-high n stack: 0.52")
tspc("MA",400,"CKA","QA")
x=1600
s.mos("p","MJ2",x,-120,0.84,"CKB","QA","VDD","VDD","inter-stage inverter:")
s.mos("n","MJ1",x,60,0.42,"CKB","QA","VSS","VSS","keeps stage B's clock off QA")
tspc("MB",2000,"CKB","QB")
x=3200
s.mos("p","MO2",x,-120,1.68,"OUT","QB","VDD","VDD","output driver: div678's four")
s.mos("n","MO1",x,60,0.84,"OUT","QB","VSS","VSS","flip-flop clocks and wire, ~15 fF")
s.write("tspc_div4.sch")

SYM = "\n".join(xsch.SYM_HEAD)+"\n"
def sym(name,w,h,pins):
    # pins: (name, dir, side, y)
    t=SYM+"L 4 -%d -%d %d -%d {}\nL 4 -%d %d %d %d {}\nL 4 -%d -%d -%d %d {}\nL 4 %d -%d %d %d {}\n"%(w,h,w,h,w,h,w,h,w,h,w,h,w,h,w,h)
    for n,d,side,y in pins:
        x = -w if side=="l" else w
        t+="B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}\n"%(x-2.5,y-2.5,x+2.5,y+2.5,n,d)
        tx = x+5 if side=="l" else x-5
        t+="T {%s} %d %d 0 %d 0.2 0.2 {}\n"%(n,tx,y-7,0 if side=="l" else 1)
    t+="T {@symname} -%d %d 0 0 0.2 0.2 {}\nT {@name} -%d -%d 0 0 0.2 0.2 {}\n"%(w-10,-5 if h<60 else 12,w-10,h+15)
    t+=xsch.sym_banner(__file__,-w,h+10)+"\n"
    xsch.write(name,t)
sym("tspc_div4.sym",60,40,[("CLK","in","l",-20),("OUT","out","r",-20),("VDD","inout","r",20),("VSS","inout","l",20)])

# ---------------- div678 ----------------
s=Sch(-620,-610)
s.port("ipin",-600,-300,"CLK"); s.port("ipin",-600,-270,"NSEL0"); s.port("ipin",-600,-240,"NSEL1")
s.port("opin",-600,-210,"FB"); s.port("iopin",-600,-160,"VDD"); s.port("iopin",-600,-130,"VSS")
s.text(-620,-560,"div678: 3-bit down counter Q2 Q1 Q0 that reloads L = N-1 at terminal count (Q = 0): L = 5, 6, 7 for NSEL = 0, 1, 2 (3 reads as 2)",0.3)
s.text(-620,-520,"Every one of the 8 states counts down to 0, so it starts itself from any state; NSEL is read only by the load at Q = 0 (K1, K0 gate it).",0.25)
s.text(-620,-490,"FB is a copy of Q2 in a flip-flop of its own (same D): high for states 7..4, so the duty is 4/8, 3/7, 2/6; it rises once per N, on the 0 -> L edge.",0.25)
s.text(-620,-460,"Period at 450 MHz input is 2.2 ns: clock to Q, two gates and set-up fit with room at ss_hot.",0.25)
def gate2(sym,name,x,y,a,b,y_,out="Y",an="A"):
    s.cell(sym,name,x,y,[(-60,-20,a),(-60,20,b),(60,0,y_)])
def nor4(name,x,y,a,b,c,d,y_):
    s.cell("nor4_1",name,x,y,[(-60,-60,a),(-60,-20,b),(-60,20,c),(-60,60,d),(60,0,y_)])
def dff(sym,name,x,y,d,q):
    s.cell(sym,name,x,y,[(-90,-10,"CLK"),(-90,10,d),(90,-10,q)])
# next-state logic
gate2("nor2_1","XG1",0,-300,"Q1","Q0","Z10");   s.text(-40,-360,"Z10: Q1 = Q0 = 0, the borrow into Q2")
gate2("xor2_1","XG2",300,-300,"Q2","Z10","D2"); s.text(260,-360,"D2 = Q2 xor borrow (1 at Q = 0)")
gate2("xor2_1","XG3",0,-100,"Q1","Q0","X10")
gate2("nor2_1","XG8",300,-100,"X10","K1","D1"); s.text(240,-160,"D1 = xnor(Q1,Q0), or L1 at Q = 0")
gate2("or2_1","XG4",0,100,"NSEL0","NSEL1","L1"); s.text(-40,50,"L1 = NSEL0 | NSEL1")
gate2("nand2b_1","XG5",0,260,"NSEL1","NSEL0","L0"); s.text(-40,210,"L0 = NSEL1 | not NSEL0 (A_N = NSEL1)")
nor4("XG6",300,120,"Q2","Q1","Q0","L1","K1"); s.text(380,90,"K1 = (Q = 0) and not L1")
nor4("XG7",300,360,"Q2","Q1","Q0","L0","K0"); s.text(380,330,"K0 = (Q = 0) and not L0")
gate2("nor2_1","XG9",600,300,"Q0","K0","D0"); s.text(560,240,"D0 = not Q0, or L0 at Q = 0")
s.text(-40,460,"Minimum-drive cells (_1): the busiest net, Q0, has five gate inputs (~10 fF), well inside 2.2 ns.")
# state and output flip-flops
dff("dfxtp_1","XF2",900,-300,"D2","Q2")
dff("dfxtp_1","XF1",900,-100,"D1","Q1")
dff("dfxtp_1","XF0",900,100,"D0","Q0")
dff("dfxtp_2","XFB",900,300,"D2","FB")
s.text(820,-380,"state flip-flops, kit cells; Q2 Q1 Q0 drive only the logic")
s.text(1000,280,"FB: _2 drive for the PFD and the logic's FB-domain flip-flops")
s.write("div678.sch")
sym("div678.sym",60,60,[("CLK","in","l",-40),("NSEL0","in","l",-20),("NSEL1","in","l",0),("FB","out","r",-40),("VDD","inout","r",40),("VSS","inout","l",40)])
