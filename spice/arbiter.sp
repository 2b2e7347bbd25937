.subckt arbiter ref fb sign vdd vss

* complement of fb
Nin fbb fb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: light load on the middle tap
Nip fbb fb vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: light load on the middle tap
Cw_fbb fbb vss {cwire}

* sense amplifier
Ntail tail ref vss vss nmos_rvt l=20n nfin=4 $ 4 fins: fast regeneration, rvt: evaluates later on the rz edge, threshold at the tdc's zero
Nd1 x1 fb tail vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the middle tap
Nd2 x2 fbb tail vss nmos_lvt l=20n nfin=1 $ 1 fin: mirror of the fb side
Nbridge x1 vdd x2 vss nmos_lvt l=20n nfin=1 $ 1 fin: keeps both latch sides on the tail once an input turns off, so the latch always regenerates
Nl1 setn resetn x1 vss nmos_lvt l=20n nfin=2 $ 2 fins: latch, matched pair
Nl2 resetn setn x2 vss nmos_lvt l=20n nfin=2 $ 2 fins: latch, matched pair
Nu1 setn resetn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: latch pull-up
Nu2 resetn setn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: latch pull-up
Nc1 setn ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge
Nc2 resetn ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge
Nc3 x1 ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clears the last decision
Nc4 x2 ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clears the last decision
Cw_tail tail vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_setn setn vss {cwire}
Cw_resetn resetn vss {cwire}

* buffers: the latch state never loads the sense amplifier
Nbs1 s setn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: same load on both sides in every state
Nbs2 s setn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: low threshold, ignores the loser's dip
Nbr1 r resetn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: same load on both sides in every state
Nbr2 r resetn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: low threshold, ignores the loser's dip
Cw_s s vss {cwire}
Cw_r r vss {cwire}

* set-reset latch, inputs low while ref is low
Ns1 sign r vss vss nmos_rvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns2 sign signb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns3 s3 r vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pair
Ns4 sign signb s3 vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pair
Nr1 signb s vss vss nmos_rvt l=20n nfin=1 $ 1 fin: nor pull-down
Nr2 signb sign vss vss nmos_rvt l=20n nfin=1 $ 1 fin: nor pull-down
Nr3 r3 s vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pair
Nr4 signb sign r3 vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pair
Cw_s3 s3 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_signb signb vss {cwire}
Cw_sign sign vss {cwire}
.ends arbiter
