# Device list of jp_csa_margin, drawn into xschem/jp_csa_margin.sch by draw_jp_csa.py
import os
N_COPY = int(os.environ.get('N_COPY', 66))
LS_L = float(os.environ.get('LS_L', 150))
LP_L = float(os.environ.get('LP_L', 360))
CF_W = float(os.environ.get('CF_W', 47.4))
CC_W = float(os.environ.get('CC_W', 23.5))
SR_L = float(os.environ.get('SR_L', 115))
M2W = float(os.environ.get('M2W', 80))
M2L = float(os.environ.get('M2L', 2))
M4W = float(os.environ.get('M4W', 80))
M4L = float(os.environ.get('M4L', 1))
CA_W = float(os.environ.get('CA_W', 13))
LS_T = os.environ.get('LS_T', 'nfet_01v8_lvt')
ISS_W = float(os.environ.get('ISS_W', 1))
GR2_K = float(os.environ.get('GR2_K', 8))
UW = float(os.environ.get('UW', 1.5))
UL = float(os.environ.get('UL', 6))
REF_L = float(os.environ.get('REF_L', 475))
DP_L = float(os.environ.get('DP_L', 8))
CD_W = float(os.environ.get('CD_W', 17))
K_R = float(os.environ.get('K_R', 4))
NA_L = float(os.environ.get('NA_L', 2))
PU_W = float(os.environ.get('PU_W', 0.5))
PU_L = float(os.environ.get('PU_L', 2))
PB_K = float(os.environ.get('PB_K', 19))
BR_K = float(os.environ.get('BR_K', 13))
LSK = float(os.environ.get('LSK', 10))
CNB_W = float(os.environ.get('CNB_W', 20))
LSW_W = float(os.environ.get('LSW_W', 1))
ZC_W = float(os.environ.get('ZC_W', 2))
M1R_W = float(os.environ.get('M1R_W', 2.5))

def mos(name, model, d, g, s, b, W, L):
    return dict(kind='mos', name=name, model=model, pins=dict(D=d, G=g, S=s, B=b), W=W, L=L)

def cap(name, p, m, W, L):
    return dict(kind='cap', name=name, pins=dict(P=p, M=m), W=W, L=L)

def res(name, p, m, b, W, L):
    return dict(kind='res', name=name, pins=dict(P=p, M=m, B=b), W=W, L=L)

N, NL, P, PL = 'nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_lvt'

def devices(n_copy=N_COPY):
    d = []
    # control inverters
    d += [mos('Mpi', P, 'PDB', 'PD', 'VDDA', 'VDDA', 1, 0.15), mos('Mni', N, 'PDB', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    d += [mos('Mri', P, 'RESTOREB', 'RESTORE', 'VDDA', 'VDDA', 1, 0.15), mos('Mrn', N, 'RESTOREB', 'RESTORE', 'VSSA', 'VSSA', 0.5, 0.15)]
    # bias
    d += [mos('Mib', PL, 'IB', 'IB', 'VDDA', 'VDDA', 20, 2), mos('Mibpd', P, 'IB', 'PDB', 'VDDA', 'VDDA', 1, 0.15)]
    d += [mos('Mgn', PL, 'VGN', 'IB', 'VDDA', 'VDDA', 20, 2), mos('Mnd', N, 'VGN', 'VGN', 'VSSA', 'VSSA', 10, 2),
          mos('Mndpd', N, 'VGN', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    d += [mos('Mgp', N, 'GPC', 'VGN', 'VSSA', 'VSSA', 10, 2), mos('Mgpc', N, 'VGP', 'VCN', 'GPC', 'VSSA', 10, 1), mos('Mpd', P, 'VGP', 'VGP', 'VDDA', 'VDDA', 16, 4),
          mos('Mpdpd', P, 'VGP', 'PDB', 'VDDA', 'VDDA', 1, 0.15)]
    d += [mos('Mcn', PL, 'VCN', 'IB', 'VDDA', 'VDDA', 4, 2), mos('Mcnd', N, 'VCN', 'VCN', 'VSSA', 'VSSA', 1, 4),
          mos('Mcnpd', N, 'VCN', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    d += [mos('Mcp', N, 'VCP', 'VGN', 'VSSA', 'VSSA', 2, 2), mos('Mcpd', P, 'VCP', 'VCP', 'CPR', 'VDDA', 8, 1),
          res('Rcp', 'VDDA', 'CPR', 'VSSA', 0.35, 110), mos('Mcppd', P, 'VCP', 'PDB', 'VDDA', 'VDDA', 1, 0.15)]
    d += [mos('Mgl', N, 'GLC', 'VGN', 'VSSA', 'VSSA', 5, 2), mos('Mglc', N, 'VGL', 'VCN', 'GLC', 'VSSA', 5, 1), mos('Mld3', P, 'VGL', 'VGL', 'VDDA', 'VDDA', 16, 2),
          mos('Mglpd', P, 'VGL', 'PDB', 'VDDA', 'VDDA', 1, 0.15)]
    # filters of the load gates, bypassed in RESTORE
    d += [res('Rfp', 'VGP', 'VGPF', 'VDDA', 0.35, 1000), cap('Cfp', 'VDDA', 'VGPF', 71, 71), mos('Mfpsw', N, 'VGPF', 'RESTORE', 'VGP', 'VSSA', 1, 0.15),
          mos('Mfppd', P, 'VGPF', 'PDB', 'VDDA', 'VDDA', 1, 0.15)]
    d += [res('Rfl', 'VGL', 'VGLF', 'VDDA', 0.35, 1000), cap('Cfg', 'VDDA', 'VGLF', 50, 50), mos('Mflsw', N, 'VGLF', 'RESTORE', 'VGL', 'VSSA', 1, 0.15),
          mos('Mflpd', P, 'VGLF', 'PDB', 'VDDA', 'VDDA', 1, 0.15)]
    d += [res('Rcn', 'VCN', 'VCNF', 'VSSA', 0.35, 2000), cap('Ccn', 'VCNF', 'VSSA', 71, 71),
          mos('Mcnsw', N, 'VCNF', 'RESTORE', 'VCN', 'VSSA', 1, 0.15), mos('Mcnfpd', N, 'VCNF', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    # charge of Ccn in the first part of RESTORE
    d += [mos('Mcnb', PL, 'CB1', 'IB', 'VDDA', 'VDDA', CNB_W, 2), mos('Mcnbs', N, 'CB2', 'EARLY', 'CB1', 'VSSA', 1, 0.15),
          mos('Mcnbs2', N, 'VCN', 'RESTORE', 'CB2', 'VSSA', 1, 0.15)]
    # picoampere chain
    d += [mos('Mpa', PL, 'VGA', 'IB', 'VDDA', 'VDDA', 1, 8), mos('Mna', N, 'VGA', 'VGA', 'VSSA', 'VSSA', 16, NA_L),
          mos('Mnapd', N, 'VGA', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    d += [mos('Mnb', N, 'VGB', 'VGA', 'VSSA', 'VSSA', 1, NA_L),           mos('Mpbpd', P, 'VGB', 'PDB', 'VDDA', 'VDDA', 1, 0.15),
          mos('Mbr', N, 'BR', 'VGN', 'VSSA', 'VSSA', 0.42, 8), mos('Mbrsw', N, 'BR2', 'RESTORE', 'BR', 'VSSA', 1, 0.15),
          mos('Mbrsw2', N, 'VGB', 'BOOST', 'BR2', 'VSSA', 1, 0.15)]
    d += [mos('Mpb%d' % (i + 1), P, 'VGB', 'VGB', 'VDDA', 'VDDA', PU_W, PU_L) for i in range(int(PB_K))]
    # reference of the feedback source
    d += [mos('Msrp', PL, 'SR', 'IB', 'VDDA', 'VDDA', 2, 2), res('Rsr', 'SR', 'VSSA', 'VSSA', 0.35, SR_L)]
    # input stage
    d += [mos('M1', NL, 'X', 'IN', 'VSSA', 'VSSA', 800, 0.5), mos('Mps', P, 'X', 'VGPF', 'VDDA', 'VDDA', 256, 4)]
    d += [mos('M2', NL, 'A', 'VCNF', 'X', 'VSSA', M2W, M2L), mos('M4', P, 'A', 'VCP', 'Y', 'VDDA', M4W, M4L), cap('Cca', 'A', 'VSSA', CA_W, CA_W),
          mos('M3', P, 'Y', 'VGLF', 'VDDA', 'VDDA', 64, 2), mos('Mapd', P, 'A', 'PDB', 'VDDA', 'VDDA', 0.42, 0.15)]
    # follower and feedback capacitors
    d += [mos('Mf', PL, 'VSSA', 'A', 'B', 'B', 100, 0.35), mos('Mfs', PL, 'B', 'IB', 'VDDA', 'VDDA', 50, 2)]
    d += [cap('Cfa', 'IN', 'A', 1, 1), cap('Cfb', 'IN', 'B', 4.28, 4.28)]
    # bias current of the reset and its replica
    d += [mos('Mp0', P, 'IN', 'VGB', 'VDDA', 'VDDA', PU_W, PU_L)]
    d += [mos('Mp0r%d' % (i + 1), P, 'H', 'VGB', 'VDDA', 'VDDA', PU_W, PU_L) for i in range(20)]
    # gate of the reset
    d += [mos('Mgr', N, 'H', 'G', 'SR', 'VSSA', UW, UL), mos('Mgf', N, 'VDDA', 'H', 'G', 'VSSA', 2, 1),
          mos('Mgs', N, 'G', 'VGN', 'VSSA', 'VSSA', 2, 2), mos('Mhpd', N, 'H', 'PD', 'VSSA', 'VSSA', 0.5, 0.15),
          mos('Mgpd', N, 'G', 'PD', 'VSSA', 'VSSA', 0.5, 0.15), cap('Ch', 'H', 'VSSA', 7, 7),
          mos('Mgr2', N, 'H', 'G', 'GR2', 'VSSA', BR_K * UW, UL), mos('Mgr2sw', N, 'GR3', 'RESTORE', 'SR', 'VSSA', 1, 0.15),
          mos('Mgr2sw2', N, 'GR2', 'BOOST', 'GR3', 'VSSA', 1, 0.15)]
    # level shift from B to the reset's source
    d += [mos('Mld', NL, 'B', 'B', 'T', 'VSSA', 1, 2), res('Rls', 'T', 'F1', 'VSSA', 0.35, LS_L),
          mos('Msf', N, 'F1', 'VGN', 'VSSA', 'VSSA', 0.5, 2), mos('Mfpd', N, 'F1', 'PD', 'VSSA', 'VSSA', 0.5, 0.15),
          res('Rlp', 'F1', 'F', 'VSSA', 0.35, LP_L), cap('Cfc', 'B', 'F', CC_W, CC_W), cap('Cfl', 'F', 'VSSA', CF_W, CF_W),
          mos('Mlf', NL, 'VDDA', 'F', 'S', 'VSSA', 10, 1), mos('Mss', N, 'S', 'VGN', 'VSSA', 'VSSA', ISS_W, 2),
          mos('Mspd', N, 'S', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    # input clamp in power-down
    d += [mos('Mcl', N, 'IN', 'PD', 'VSSA', 'VSSA', 0.42, 4), mos('Mrin', N, 'IN', 'EARLY', 'RIN', 'VSSA', 0.42, 1),
          mos('Mrin2', N, 'RIN', 'RESTORE', 'A', 'VSSA', 0.42, 1)]
    # first part of RESTORE: EARLY stays high until a ramp on Cd crosses the inverter threshold
    d += [mos('Mdp', PL, 'DS', 'IB', 'VDDA', 'VDDA', 1, DP_L), mos('Mdsw', P, 'D', 'RESTOREB', 'DS', 'VDDA', 1, 0.15),
          mos('Mdn', N, 'D', 'RESTOREB', 'VSSA', 'VSSA', 0.5, 0.15), cap('Cd', 'D', 'VSSA', CD_W, CD_W),
          mos('Mep', P, 'EARLY', 'D', 'VDDA', 'VDDA', 1, 0.15), mos('Men', N, 'EARLY', 'D', 'VSSA', 'VSSA', 0.5, 0.15)]
    # BOOST ends earlier than EARLY: an inverter of D with its threshold near 0.45 V
    d += [mos('Mbsp', P, 'BOOST', 'D', 'VDDA', 'VDDA', 0.42, 1), mos('Mbsn', N, 'BOOST', 'D', 'VSSA', 'VSSA', 4, 0.15)]
    # restore width of the reset and of I0, same ratio, so G and S keep their values
    d += [mos('Mp0b%d' % (i + 1), P, 'IN', 'P0G', 'VDDA', 'VDDA', PU_W, PU_L) for i in range(int(K_R) - 1)]
    d += [
          mos('Mp0sw', P, 'P0G', 'RESTOREB', 'VGB', 'VDDA', 0.42, 0.15), mos('Mp0off', P, 'P0G', 'RESTORE', 'VDDA', 'VDDA', 0.42, 0.15)]
    d += [mos('Mfbr%d' % (i + 1), N, 'IN', 'GB', 'S', 'VSSA', UW, UL) for i in range(int(K_R) - 1)]
    d += [mos('Mgbsw', N, 'GB', 'RESTORE', 'G', 'VSSA', 0.42, 0.15), mos('Mgboff', N, 'GB', 'RESTOREB', 'VSSA', 'VSSA', 0.42, 0.15)]
    # fast level shift in RESTORE: ten times the current through a tenth of Rls, lag bypassed
    d += [mos('Mld2_%d' % (i + 1), NL, 'BD2', 'B', 'T', 'VSSA', 1, 2) for i in range(int(LSK))]
    d += [mos('Mld2sw', P, 'BD2', 'RESTOREB', 'B', 'VDDA', 4, 0.15),
          res('Rls2', 'T', 'RL2', 'VSSA', 0.35 * LSK, LS_L), mos('Mrl2sw', N, 'RL2', 'RESTORE', 'F1', 'VSSA', 4, 0.15)]
    d += [mos('Msf2_%d' % (i + 1), N, 'SF2', 'VGN', 'VSSA', 'VSSA', 0.5, 2) for i in range(int(LSK))]
    d += [mos('Msf2sw', N, 'F1', 'RESTORE', 'SF2', 'VSSA', 2, 0.15),
          mos('Mlsw', N, 'F1', 'RESTORE', 'F', 'VSSA', LSW_W, 0.15)]
    # floor of S in RESTORE near the replica source SR, which bounds the reset current while B is low
    d += [mos('Msrp2', PL, 'VRS', 'IB', 'VDDA', 'VDDA', 2, 2), mos('Mdr', NL, 'VRS', 'VRS', 'SR2', 'VSSA', 10, 1),
          res('Rsr2', 'SR2', 'VSSA', 'VSSA', 0.35, SR_L), mos('Mclp', NL, 'CLD', 'VRS', 'S', 'VSSA', 10, 1),
          mos('Mclpsw', N, 'VDDA', 'RESTORE', 'CLD', 'VSSA', 1, 0.15)]
    # feedback MOS and its copy
    d += [mos('Mfb', N, 'IN', 'G', 'S', 'VSSA', UW, UL)]
    d += [mos('Mz%d' % (i + 1), N, 'ZD', 'G', 'S', 'VSSA', UW, UL) for i in range(n_copy)]
    # cascode of the copy, its drains held at the level of IN
    d += [mos('Mzc', N, 'PZ', 'VZC', 'ZD', 'VSSA', ZC_W, 1)]
    d += [mos('Mzr', PL, 'VZC', 'IB', 'VDDA', 'VDDA', 0.5, 2), mos('Mcr', N, 'VZC', 'VZC', 'ZR', 'VSSA', ZC_W * 5, 1),
          mos('M1r', NL, 'ZR', 'ZR', 'VSSA', 'VSSA', M1R_W, 0.5), cap('Czc', 'VZC', 'VSSA', 10, 10),
          mos('Mzcpd', N, 'VZC', 'PD', 'VSSA', 'VSSA', 0.5, 0.15)]
    # the copy's share of I0, returned into the CR node
    d += [mos('Mpz%d' % (i + 1), P, 'PZ', 'VGB', 'VDDA', 'VDDA', PU_W, PU_L) for i in range(n_copy)]
    return d

def spice_line(dv):
    if dv['kind'] == 'mos':
        p = dv['pins']; W, L = dv['W'], dv['L']
        a = W * 0.29; pr = 2 * (W + 0.29)
        return 'X%s %s %s %s %s sky130_fd_pr__%s L=%g W=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0 mult=1 m=1' % (
            dv['name'], p['D'], p['G'], p['S'], p['B'], dv['model'], L, W, a, a, pr, pr, 0.29 / W, 0.29 / W)
    if dv['kind'] == 'cap':
        p = dv['pins']
        return 'X%s %s %s sky130_fd_pr__cap_mim_m3_1 W=%g L=%g MF=1 m=1' % (dv['name'], p['P'], p['M'], dv['W'], dv['L'])
    p = dv['pins']
    return 'X%s %s %s %s sky130_fd_pr__res_high_po W=%g L=%g mult=1 m=1' % (dv['name'], p['P'], p['M'], p['B'], dv['W'], dv['L'])

PORTS = 'VDDA VSSA IN B PZ RESTORE PD POL IB'

if __name__ == '__main__':
    import sys
    out = ['.subckt jp_csa ' + PORTS] + [spice_line(x) for x in devices()] + ['.ends']
    open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
