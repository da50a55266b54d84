# Draw jp_csa.sch from the device list: one row of devices, nets on horizontal tracks above and below
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import jp_csa_devices as dv

UNITS = lambda n: ['%s%d' % (n, i + 1) for i in range(NUM[n])]
NUM = {'Mpb': int(dv.PB_K), 'Mp0r': 20, 'Mp0b': int(dv.K_R) - 1, 'Mfbr': int(dv.K_R) - 1, 'Mld2_': int(dv.LSK), 'Msf2_': int(dv.LSK)}

SECTIONS = [
    ('controls and restore timing', ['Mpi', 'Mni', 'Mri', 'Mrn', 'Mdp', 'Mdsw', 'Mdn', 'Cd', 'Mep', 'Men', 'Mbsp', 'Mbsn']),
    ('bias from IB', ['Mib', 'Mibpd', 'Mgn', 'Mnd', 'Mndpd', 'Mgp', 'Mgpc', 'Mpd', 'Mpdpd', 'Mgl', 'Mglc', 'Mld3', 'Mglpd',
                      'Mcn', 'Mcnd', 'Mcnpd', 'Mcnb', 'Mcnbs', 'Mcnbs2', 'Mcp', 'Mcpd', 'Rcp', 'Mcppd', 'Rfp', 'Cfp', 'Mfpsw', 'Mfppd',
                      'Rfl', 'Cfg', 'Mflsw', 'Mflpd', 'Rcn', 'Ccn', 'Mcnsw', 'Mcnfpd']),
    ('picoampere chain', ['Mpa', 'Mna', 'Mnapd', 'Mnb', 'Mpbpd', 'Mbr', 'Mbrsw', 'Mbrsw2'] + UNITS('Mpb')),
    ('input stage', ['Mcl', 'Mrin', 'Mrin2', 'Mp0'] + UNITS('Mp0b') + ['Mp0sw', 'Mp0off', 'M1', 'Mps', 'M2', 'M4', 'M3', 'Mapd', 'Cca']),
    ('feedback capacitors and follower', ['Cfa', 'Cfb', 'Mf', 'Mfs']),
    ('gate of the reset', ['Msrp', 'Rsr'] + UNITS('Mp0r') + ['Ch', 'Mgr', 'Mgr2', 'Mgr2sw', 'Mgr2sw2', 'Mgf', 'Mgs', 'Mhpd', 'Mgpd']),
    ('feedback MOS and its copy', ['Mfb'] + UNITS('Mfbr') + ['Mgbsw', 'Mgboff'] + ['Mz%d' % (i + 1) for i in range(dv.N_COPY)]
     + ['Mzc', 'Mzr', 'M1r', 'Mcr', 'Czc', 'Mzcpd'] + ['Mpz%d' % (i + 1) for i in range(dv.N_COPY)]),
    ('level shift from B to S', ['Mss', 'Mspd', 'Msrp2', 'Mdr', 'Rsr2', 'Mclp', 'Mclpsw', 'Mlf', 'Cfl', 'Cfc', 'Rlp', 'Mlsw', 'Msf', 'Mfpd', 'Rls', 'Mld']
     + UNITS('Mld2_') + ['Mld2sw', 'Rls2', 'Mrl2sw'] + UNITS('Msf2_') + ['Msf2sw']),
]
COMPACT = ('Mz', 'Mpz', 'Mpb', 'Mp0r', 'Mp0b', 'Mfbr', 'Mld2_', 'Msf2_')

REASON = {
    'Mpi': 'PD inverter', 'Mri': 'RESTORE inverter',
    'Mib': 'IB diode, 10 uA from jp_bias', 'Mibpd': 'PD: IB to VDDA',
    'Mgn': '10 uA into VGN', 'Mnd': 'VGN diode, 10 uA',
    'Mgp': '10 uA into VGP',
    'Mgpc': 'cascode: VGP follows VDDA,\nso Mps passes no ripple',
    'Mglc': 'cascode, as Mgpc', 'Mpd': 'VGP diode: L=4, 0.4 V overdrive\nkeeps the split source quiet',
    'Mgl': '5 uA into VGL', 'Mld3': 'VGL diode, density of M3',
    'Mcn': '2 uA into VCN', 'Mcnd': 'VCN diode: L=4 puts X\nnear 0.3 V', 'Mcp': '2 uA into VCP',
    'Mcpd': 'VCP diode, density of M4', 'Rcp': '110 k: 0.22 V across M3',
    'Rfp': '1 M with Cfp and the Mps gate:\nthe bias chain noise is cut\nabove 8 kHz', 'Cfp': '10 pF to VDDA',
    'Mfpsw': 'RESTORE bypass',
    'Rfl': '1 M, as Rfp', 'Cfg': '5 pF to VDDA',
    'Rcn': '2 M with Ccn: filters VCN,\nwhose noise reaches X through M2',
    'Ccn': '10 pF', 'Mcnsw': 'RESTORE bypass', 'Mcnfpd': 'PD: VCNF low', 'Mflsw': 'RESTORE bypass',
    'Mpa': '1/80 of IB, 0.12 uA', 'Mna': 'VGA diode', 'Mnb': '1/16 of Mna, 6 nA',
    'Mpb1': 'VGB diode, 19 units equal to\nMp0: I0 is 1/19 of Mnb,\n0.25 to 0.34 nA at every corner',
    'Mbr': '0.1 uA on VGB while BOOST,\nso VGB leaves VDDA quickly', 'Mbrsw': 'RESTORE and BOOST',
    'Mp0': 'I0 into IN, one unit:\nno-leakage bias of the reset',
    'Mp0b1': '3 units: I0 x 4 in RESTORE', 'Mp0sw': 'RESTORE: VGB to Mp0b', 'Mp0off': 'Mp0b off',
    'Mdp': '0.12 uA ramps Cd', 'Cd': '0.58 pF: EARLY falls\n3.5 us into RESTORE',
    'Mdsw': 'RESTORE starts the ramp', 'Mdn': 'Cd empty outside RESTORE',
    'Mep': 'EARLY: IN to A while\nIN and the bias settle', 'Mbsp': 'BOOST: weak PMOS, threshold\nnear 0.45 V, ends 1.7 us\ninto RESTORE',
    'Mcnb': '10 uA charges Ccn\nwhile EARLY', 'Mcnbs': 'EARLY and RESTORE',
    'Mrin2': 'RESTORE switch',
    'Mcl': 'PD clamp of IN to VSSA:\nL=4 keeps its off leakage\nunder 5 pA at ff, 85 C',
    'Mrin': 'EARLY: IN to A, so the\ninput biases itself;\nits charge leaves IN\nwhile the loop still runs',
    'M1': 'input: lvt, 180 uA, gm 4 mS;\nCgg 1.6 pF against 5 pF',
    'Mps': 'split source, 160 uA; L=4 and\nhigh overdrive make its noise\ncurrent small against M1',
    'M2': 'input cascode, 20 uA;\nL=2 for 76 dB', 'M4': 'load cascode, 20 uA',
    'M3': 'load, 20 uA; W/L 32 for\nheadroom at 1.62 V', 'Mapd': 'PD: A to VDDA',
    'Cca': '0.35 pF: crossover near\n4 MHz, phase margin 80 deg',
    'Cfa': 'Cf on A', 'Cfb': 'Cf on B: most of Cf,\nso the follower gain drops out',
    'Mf': 'follower, own well on B', 'Mfs': 'follower source, 25 uA',
    'Msrp': '1 uA into Rsr', 'Rsr': 'SR near 0.13 V: with the\n20:1 replica current it\nputs S 0.17 V below IN',
    'Mp0r1': 'replica current, 20 units: 20 x I0',
    'Ch': '0.1 pF: swamps the replica\ntranscapacitance at H',
    'Mgr': 'replica of the feedback MOS',
    'Mgr2': '13 x Mgr while BOOST, as\nMbr raises the replica current:\nG stays near its value', 'Mgr2sw': 'RESTORE and BOOST', 'Mgf': 'follower drives G',
    'Mgs': '2 uA sink of G', 'Mhpd': 'PD: H low', 'Mgpd': 'PD: G low',
    'Mfb': 'feedback MOS, 1.5/6:\narea against its\ntranscapacitance at IN',
    'Mfbr1': '3 units beside Mfb in RESTORE:\nwith I0 x 4, four times the\nreset gm at the same G and S',
    'Mgbsw': 'RESTORE: G to Mfbr', 'Mgboff': 'Mfbr off',
    'Mz1': 'copy: %d units equal to Mfb,\nN = C_D/Cf, drains to ZD' % dv.N_COPY,
    'Mzc': 'cascode: ZD sits at the level\nof IN, so the copy has the Vds\nof Mfb (its current moves 0.2 %\nper 10 mV of drain voltage)',
    'Mzr': '0.3 uA into the replica',
    'M1r': 'lvt like M1: ZR sits\nwithin 10 mV of IN',
    'Mcr': 'five times Mzc: ZD within\n40 mV of IN from 0 to 1 nA',
    'Czc': '0.2 pF on VZC', 'Mzcpd': 'PD: VZC low',
    'Mpz1': "%d units equal to Mp0: return\nthe copy's share of I0 into PZ,\nso only the leakage's reaches R_D" % dv.N_COPY,
    'Mss': '1 uA sink of S: holds the\ncopy current of 1.4 nA x %d\nand caps each unit near 14 nA' % dv.N_COPY,
    'Mspd': 'PD: S low', 'Msrp2': '1 uA, as Msrp', 'Mdr': 'SR2 + Vgs of Mlf at 1 uA', 'Rsr2': 'copy of Rsr',
    'Mclp': 'floor of S at SR in RESTORE:\nthe reset draws at most\nabout 12 x I0 while B is low,\nso B does not overshoot',
    'Mclpsw': 'RESTORE switch', 'Mlsw': 'RESTORE: Rlp bypassed',
    'Mld2_1': '10 units of Mld', 'Msf2_1': '10 units of Msf',
    'Rls2': 'ten times Rls wide: the same\ndrop at ten times the current,\nso S follows B within 0.3 us\nin RESTORE',
    'Mrl2sw': 'RESTORE switch', 'Msf2sw': 'RESTORE switch', 'Mld2sw': 'RESTORE switch',
    'Mlf': 'S follower', 'Cfl': '4.5 pF', 'Cfc': '1.1 pF with Cfl: S sees 1/5\nof a step at once, which keeps\nthe transcapacitance of the\nreset off the charge gain',
    'Rlp': '0.36 M: lag of 2 us', 'Msf': '0.5 uA through Rls',
    'Mfpd': 'PD: F1 low', 'Rls': '150 k: A from 0.94 to\n1.29 V at 0 to 1 nA over\nthe corners and samples', 'Mld': 'level shift diode from B',
}

PORT_SIDE = {'VDDA': 'L', 'VSSA': 'L', 'IN': 'L', 'RESTORE': 'L', 'PD': 'L', 'POL': 'L', 'IB': 'L',
             'B': 'R', 'PZ': 'R'}
PORT_SYM = {'VDDA': 'iopin', 'VSSA': 'iopin', 'B': 'opin', 'PZ': 'iopin'}


def pins_geom(d, x, y):
    # pin -> (pin point, stub end, channel) with channel 'U' or 'D' or None (flexible)
    k = d['kind']
    if k == 'mos':
        pmos = d['model'].startswith('pfet')
        top, bot = ('S', 'D') if pmos else ('D', 'S')
        return {top: ((x + 20, y - 30), (x + 20, y - 30), 'U'),
                bot: ((x + 20, y + 30), (x + 20, y + 30), 'D'),
                'G': ((x - 20, y), (x - 40, y), None),
                'B': ((x + 20, y), (x + 40, y), None)}
    if k == 'cap':
        return {'P': ((x, y - 30), (x, y - 30), 'U'), 'M': ((x, y + 30), (x, y + 30), 'D')}
    return {'P': ((x, y - 30), (x, y - 30), 'U'), 'M': ((x, y + 30), (x, y + 30), 'D'),
            'B': ((x - 20, y), (x - 40, y), None)}


def sym_name(d):
    return {'mos': d.get('model'), 'cap': 'cap_mim_m3_1', 'res': 'res_high_po'}[d['kind']]


def props(d):
    if d['kind'] == 'mos':
        W, L = d['W'], d['L']
        a = W * 0.29
        pr = 2 * (W + 0.29)
        return ('name=%s L=%g W=%g nf=1 mult=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0 '
                'model=%s spiceprefix=X' % (d['name'], L, W, a, a, pr, pr, 0.29 / W, 0.29 / W, d['model']))
    if d['kind'] == 'cap':
        return 'name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X' % (d['name'], d['W'], d['L'])
    return 'name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1' % (d['name'], d['W'], d['L'])


def main(out_sch):
    devs = {d['name']: d for d in dv.devices()}
    order = [n for _, names in SECTIONS for n in names]
    assert sorted(order) == sorted(devs), set(devs) ^ set(order)
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    wires, texts = [], []
    drops = {}          # net -> list of (x_drop, y_start, channel)
    x = 200
    place = {}
    sec_x = []
    for title, names in SECTIONS:
        sec_x.append((title, x))
        for n in names:
            d = devs[n]
            place[n] = (x, 0)
            lines.append('C {sky130_fd_pr/%s.sym} %d 0 0 0 {%s}' % (sym_name(d), x, props(d)))
            if n in REASON:
                for i, t in enumerate(REASON[n].split('\n')):
                    texts.append((x - 40, 50 + 16 * i, t))
            for pin, ((px, py), (sx, sy), ch) in pins_geom(d, x, 0).items():
                net = d['pins'][pin]
                if (sx, sy) != (px, py):
                    wires.append((px, py, sx, sy))
                drops.setdefault(net, []).append([sx, sy, ch])
            x += 120 if n.startswith(COMPACT) and n not in REASON else 240
        x += 160
    x_end = x
    # channel of flexible pins: supplies go to their own side, others join the channel already used
    for net, lst in drops.items():
        fixed = {c for _, _, c in lst if c}
        for item in lst:
            if item[2] is None:
                if net == 'VDDA':
                    item[2] = 'U'
                elif net == 'VSSA':
                    item[2] = 'D'
                else:
                    item[2] = 'U' if ('U' in fixed or not fixed) else 'D'
    # tracks: VDDA outermost above, VSSA outermost below, ports' nets next to the edges
    nets_u = sorted({n for n, l in drops.items() if any(c == 'U' for _, _, c in l) and n not in ('VDDA', 'VSSA')})
    nets_d = sorted({n for n, l in drops.items() if any(c == 'D' for _, _, c in l) and n not in ('VDDA', 'VSSA')})
    ytrack = {}
    for i, n in enumerate(nets_u):
        ytrack[(n, 'U')] = -120 - 20 * i
    for i, n in enumerate(nets_d):
        ytrack[(n, 'D')] = 140 + 60 + 20 * i
    ytrack[('VDDA', 'U')] = -120 - 20 * len(nets_u) - 40
    ytrack[('VSSA', 'D')] = 200 + 20 * len(nets_d) + 40
    # a net present in both channels gets a riser in a gap beside its first drop
    taken = set()
    ends = {}
    for net, lst in drops.items():
        xs = {'U': [], 'D': []}
        for sx, sy, ch in lst:
            yt = ytrack[(net, ch)]
            wires.append((sx, sy, sx, yt))
            xs[ch].append(sx)
        chans = [c for c in 'UD' if xs[c]]
        if len(chans) == 2:
            x0 = min(xs['U'] + xs['D'])
            rx = x0 + 50
            while any(abs(rx - xd) <= 45 for xd, _ in place.values()) or rx in taken:
                rx += 10
            taken.add(rx)
            wires.append((rx, ytrack[(net, 'U')], rx, ytrack[(net, 'D')]))
            xs['U'].append(rx)
            xs['D'].append(rx)
        for c in chans:
            lo, hi = min(xs[c]), max(xs[c])
            ends[(net, c)] = (lo, hi)
    # ports at the left or right end of their net's track
    xl, xr = 40, x_end + 80
    for i, (port) in enumerate(dv.PORTS.split()):
        if port == 'POL':
            texts.append((xl - 20, ytrack[('VDDA', 'U')] - 60, 'POL: not used yet, POL = 1 is not built'))
            lines.append('C {devices/ipin.sym} %d %d 0 0 {name=p%d lab=POL}' % (xl, ytrack[('VDDA', 'U')] - 80, i + 1))
            continue
        ch = 'U' if (port, 'U') in ytrack else 'D'
        yt = ytrack[(port, ch)]
        lo, hi = ends[(port, ch)]
        side = PORT_SIDE[port]
        sym = PORT_SYM.get(port, 'ipin')
        if side == 'L':
            wires.append((xl, yt, lo, yt))
            lines.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (sym, xl, yt, i + 1, port))
            ends[(port, ch)] = (xl, hi)
        else:
            wires.append((hi, yt, xr, yt))
            lines.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (sym, xr, yt, i + 1, port))
            ends[(port, ch)] = (lo, xr)
    for (x1, y1, x2, y2) in wires:
        if (x1, y1) != (x2, y2):
            lines.append('N %d %d %d %d {}' % (x1, y1, x2, y2))
    nlab = 0
    for (net, c), (lo, hi) in ends.items():
        if hi > lo:
            lines.append('N %d %d %d %d {lab=%s}' % (lo, ytrack[(net, c)], hi, ytrack[(net, c)], net))
        if net not in dv.PORTS.split():
            nlab += 1
            lines.append('C {devices/lab_wire.sym} %d %d 0 0 {name=l%d lab=%s}' % (lo, ytrack[(net, c)], nlab, net))
    # net names beside the tracks, section titles, and a note on the drawing
    for title, sx in sec_x:
        texts.append((sx - 40, ytrack[('VDDA', 'U')] - 40, title))
    texts.append((200, ytrack[('VDDA', 'U')] - 160,
                  'Drawn by xschem/generate/draw_jp_csa.py from the device list in xschem/generate/jp_csa_devices.py'))
    for (tx, ty, t) in texts:
        lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (t, tx, ty))
    open(out_sch, 'w').write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main(sys.argv[1])
