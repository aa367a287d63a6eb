#!/usr/bin/env python3
"""Generate cells/div.sch: the programmable divider (a Johnson register of TSPC flops at the full
ck rate, N = n = 14..22, a retiming flop and a div/divb splitter) as an xschem schematic, one kit
device per instance, grouped by function; each group's text gives the reasons for its sizes.
cells/div.sch is generated from this file; edit here, then rerun.

    python3 tools/schgen/div.py [-o cells/div.sch] [--set '{"wtn": 1.0}']

Sizes are written as Python prints them (1.0 stays 1.0), so the netlist keeps its text.
"""
from xsch import Sheet, run

# sizes in um (W; L = 0.15 throughout); the group texts below give the reasons
SIZES = dict(
    wck1n=1.5, wck1p=3.0, wck2n=6.0, wck2p=12.0,     # ck buffer
    w1n=0.5, w1p=1.0,                                 # TSPC stage 1 (p-type clocked inverter)
    w2n=1.0, w2p=1.5,                                 # TSPC stage 2 (precharged, evaluate)
    w3n=0.65, w3p=1.0,                                # TSPC stage 3 (n-type clocked inverter)
    wtn=1.0, wtp=0.84,                                # feedback taps
    wg1n=1.5, wg1p=1.0, wg2n=1.0, wg2p=1.0,           # feedback OR: nand3, nand2
    wd0n=0.84, wd0p=3.0,                              # feedback OR: nor2 (d0)
    wo0n=1.3, wo0p=1.3, woa1n=0.84, woa1p=1.68,       # splitter: p, first inverter of div
    wtgn=0.84, wtgp=1.68,                             # splitter: transmission gate of divb
    won=1.3, wop=2.6, wxn=0.42, wxp=0.42,             # splitter: drivers, cross-coupled pair
)

PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ck'), ('ipin', 'rst'), ('ipin', 'n[4]'),
        ('ipin', 'n[3]'), ('ipin', 'n[2]'), ('ipin', 'n[1]'), ('ipin', 'n[0]'), ('opin', 'div'),
        ('opin', 'divb')]
# n[3] is not used by the decode (n[3] is not needed for 14..22); its pin stays for the interface.
TITLE = 'div: TSPC programmable divider, N = n = 14..22 (ck to div, div/divb complementary)'
ARCH = [
    'Architecture: a Johnson (twisted-ring) register q0..q10 of TSPC flops at the full ck rate.',
    'The feedback d0 = not f closes the ring at tap j = n[4:1] - 1: even N = 2j+2 uses f = q_j;',
    'odd N = 2j+3 uses f = q_j and q_j+1, which skips one state. q0 is high k = ceil(N/2) of N periods',
    '(duty 50 % even; (N+1)/2 of N odd). Every stage but q0 is a plain shift, so the only logic at',
    'full rate is the tap (three gate levels). The retiming flop R takes the same d0 as q0 and is',
    'the only source of div/divb: the ck-to-div delay does not depend on the count logic.',
    'Restart: rst high sets q0, clears q1..q10 and R (asynchronously, static while ck stops). After',
    'the release the first ck edge with the precharge of q1 complete is edge 1; q0 (and R) rise',
    'again on edge N. R is held by rr until q0 first falls, so div stays low until edge N.',
]


def groups(s):
    """The devices by group: (title, reasons, devices); a device is ('fet', model, name, d, g,
    s, b, W, L) or ('cap', name, net, value, note)."""
    out = []

    def group(title, comment):
        out.append((title, comment, []))

    def fet(model, name, d, g, src, w, l=0.15):
        b = 'vdd' if model[0] == 'p' else 'vss'
        out[-1][2].append(('fet', model, name, d, g, src, b, w, l))

    def cap(name, a, val, note):
        out[-1][2].append(('cap', name, a, val, note))

    def inv(name, a, y, wn, wp):
        fet('pfet_01v8', 'MP' + name, y, a, 'vdd', wp)
        fet('nfet_01v8', 'MN' + name, y, a, 'vss', wn)

    def nand(name, ins, y, wn, wp):
        for i, a in enumerate(ins):
            fet('pfet_01v8', 'MP%s%s' % (name, chr(97 + i)), y, a, 'vdd', wp)
        top = y
        for i, a in enumerate(ins):
            bot = 'vss' if i == len(ins) - 1 else '%s_n%d' % (name, i)
            fet('nfet_01v8', 'MN%s%s' % (name, chr(97 + i)), top, a, bot, wn)
            top = bot

    def nor(name, ins, y, wn, wp):
        for i, a in enumerate(ins):
            fet('nfet_01v8', 'MN%s%s' % (name, chr(97 + i)), y, a, 'vss', wn)
        top = 'vdd'
        for i, a in enumerate(reversed(ins)):
            bot = y if i == len(ins) - 1 else '%s_p%d' % (name, i)
            fet('pfet_01v8', 'MP%s%s' % (name, chr(97 + i)), bot, a, top, wp)
            top = bot

    def tspc(name, d, q, qb, rst=None, setn=None, setp=None, wq=(0.65, 1.3)):
        """True single-phase clock D flip-flop on cki, rising edge. rst: reset to 0 (active
        high). setp/setn: set to 1 (setp active high, setn its complement)."""
        x, y = name + '_x', name + '_y'
        # stage 1: p-type clocked inverter, transparent while cki is low
        fet('pfet_01v8', 'MP%s1' % name, name + '_a', d, 'vdd', s['w1p'])
        fet('pfet_01v8', 'MP%s2' % name, x, 'cki', name + '_a', s['w1p'])
        fet('nfet_01v8', 'MN%s1' % name, x, d, 'vss', s['w1n'])
        # stage 2: precharged while cki is low, evaluates Y = not X at the rising edge
        if rst:
            fet('pfet_01v8', 'MP%s3' % name, name + '_e', rst, 'vdd', s['w2p'])
            fet('pfet_01v8', 'MP%s4' % name, y, 'cki', name + '_e', s['w2p'])
            fet('nfet_01v8', 'MN%sr' % name, y, rst, 'vss', 0.42)
        else:
            fet('pfet_01v8', 'MP%s4' % name, y, 'cki', 'vdd', s['w2p'])
            fet('pfet_01v8', 'MP%ss' % name, y, setn, 'vdd', 0.42)
        fet('nfet_01v8', 'MN%s2' % name, y, x, name + '_b', s['w2n'])
        if setn:
            fet('nfet_01v8', 'MN%s3' % name, name + '_b', 'cki', name + '_f', s['w2n'])
            fet('nfet_01v8', 'MN%ss2' % name, name + '_f', setn, 'vss', s['w2n'])
        else:
            fet('nfet_01v8', 'MN%s3' % name, name + '_b', 'cki', 'vss', s['w2n'])
        # stage 3: n-type clocked inverter, Qb = not Y while cki is high, held while low
        fet('pfet_01v8', 'MP%s5' % name, qb, y, 'vdd', s['w3p'])
        fet('nfet_01v8', 'MN%s4' % name, qb, 'cki', name + '_c', s['w3n'])
        fet('nfet_01v8', 'MN%s5' % name, name + '_c', y, 'vss', s['w3n'])
        if setp:
            fet('nfet_01v8', 'MN%ss3' % name, qb, setp, 'vss', 0.42)
        if q:
            inv(name + 'o', qb, q, *wq)

    group('ck buffer', 'W 1.5/3: about 6 fF at the ck pin, fan-out 4 to the second; W 6/12 drives the '
          '12 flops\' 48 clock gates (about 90 fF with wire), fan-out about 5')
    inv('ck1', 'ck', 'ckn', s['wck1n'], s['wck1p'])
    inv('ck2', 'ckn', 'cki', s['wck2n'], s['wck2p'])
    cap('Cw_cki', 'cki', '15f', 'estimated wire load (clock net over 12 flops)')

    group('rst buffer', 'W 0.65/1.3: about 3 fF on the rst pin; rb feeds q0\'s set and the arm latch; '
          'W 1.3/2.6 for r, which drives 11 reset flops (two gates each, about 30 fF)')
    inv('rs1', 'rst', 'rb', 0.65, 1.3)
    inv('rs2', 'rb', 'r', 1.3, 2.6)
    cap('Cw_r', 'r', '5f', 'estimated wire load')

    group('n decode', 'minimum sizes: static, n changes only with rst high. sel6 = not n[4] (n = 14, 15); '
          'sel7..10: n[4:1] = 8..11 from n[4], n[2], n[1] (n[3] is not needed for 14..22); ev = 1 for even N. '
          'Codes below 14 act as 14 or 15, above 22 as 16..22')
    inv('dn0', 'n[0]', 'ev', 0.42, 0.42)
    inv('dn1', 'n[1]', 'n1b', 0.42, 0.42)
    inv('dn2', 'n[2]', 'n2b', 0.42, 0.42)
    inv('dn4', 'n[4]', 'sel6', 0.42, 0.42)
    nor('s7', ['sel6', 'n[2]', 'n[1]'], 'sel7', 0.42, 0.84)
    nor('s8', ['sel6', 'n[2]', 'n1b'], 'sel8', 0.42, 0.84)
    nor('s9', ['sel6', 'n2b', 'n[1]'], 'sel9', 0.42, 0.84)
    nor('s10', ['sel6', 'n2b', 'n1b'], 'sel10', 0.42, 0.84)

    group('feedback taps', 't_j = not(sel_j and q_j and (q_j+1 or ev)): N = 2j+2 taps q_j, N = 2j+3 '
          'taps q_j and q_j+1 (one state skipped). NMOS 1.0: three in series; static sel_j at the bottom, '
          'q_j next to the output; PMOS q_j 0.84 for the rising t_j')
    for j in range(6, 10):
        t = 't%d' % j
        fet('nfet_01v8', 'MNt%da' % j, t, 'q%d' % j, t + '_n0', s['wtn'])
        fet('nfet_01v8', 'MNt%db' % j, t + '_n0', 'q%d' % (j + 1), t + '_n1', s['wtn'])
        fet('nfet_01v8', 'MNt%dc' % j, t + '_n0', 'ev', t + '_n1', s['wtn'])
        fet('nfet_01v8', 'MNt%dd' % j, t + '_n1', 'sel%d' % j, 'vss', s['wtn'])
        fet('pfet_01v8', 'MPt%da' % j, t, 'q%d' % j, 'vdd', s['wtp'])
        fet('pfet_01v8', 'MPt%db' % j, t, 'sel%d' % j, 'vdd', 0.42)
        fet('pfet_01v8', 'MPt%dc' % j, t, 'q%d' % (j + 1), t + '_p0', 0.84)
        fet('pfet_01v8', 'MPt%dd' % j, t + '_p0', 'ev', 'vdd', 0.84)
    fet('nfet_01v8', 'MNt10a', 't10', 'q10', 't10_n0', s['wtn'])
    fet('nfet_01v8', 'MNt10d', 't10_n0', 'sel10', 'vss', s['wtn'])
    fet('pfet_01v8', 'MPt10a', 't10', 'q10', 'vdd', s['wtp'])
    fet('pfet_01v8', 'MPt10b', 't10', 'sel10', 'vdd', 0.42)

    group('feedback OR', 'g1 = nand3 (NMOS 1.5, three in series), g2 = nand2, d0 = nor2 = not f with '
          'PMOS 3.0 (two in series) for the rising d0; d0 drives q0 and R. Path: flop, inverter and three '
          'gate levels inside one ck period')
    nand('g1', ['t6', 't7', 't8'], 'g1', s['wg1n'], s['wg1p'])
    nand('g2', ['t9', 't10'], 'g2', s['wg2n'], s['wg2p'])
    nor('d0', ['g1', 'g2'], 'd0', s['wd0n'], s['wd0p'])
    cap('Cw_d0', 'd0', '3f', 'estimated wire load')

    group('Johnson register', 'q0 sets to 1, q1..q10 reset to 0 while r is high: the restart state '
          'is the state right after a rising edge of q0, so q0 next rises N edges after the release; only '
          'q1 (d = q0 = 1) changes on the first edge, so the release is caught by one flop. Output '
          'inverters 0.42/0.84 drive one flop input; q6..q10 0.84/1.68 drive two or three tap inputs')
    tspc('q0', 'd0', 'q0', 'q0b', setn='rb', setp='r')
    for i in range(1, 11):
        tspc('q%d' % i, 'q%d' % (i - 1), 'q%d' % i, 'q%db' % i, rst='r',
             wq=(0.84, 1.68) if i >= 6 else (0.42, 0.84))

    group('arm latch', 'a = 0 from rst until q0 first falls; rr holds the retiming flop until then, '
          'so div stays low through the restart\'s first half period. Minimum sizes: static, acts once a restart')
    nor('la', ['r', 'ab'], 'a', 0.42, 0.84)
    nor('lb', ['q0b', 'a'], 'ab', 0.42, 0.84)
    nand('rr', ['rb', 'a'], 'rr', 0.65, 0.65)

    group('retiming flop', 'same d0 and sizes as q0, so div = q0 in steady state; div\'s delay from ck '
          'is this flop and the splitter only. TSPC sizes: stage 1 PMOS 1.0 (two in series), NMOS 0.5; '
          'stage 2 precharge 1.5 (two in series on reset flops), evaluate 1.0, so Y falls before stage 3\'s '
          '0.65 pull-down can pull Qb far; stage 3 PMOS 1.0')
    tspc('R', 'd0', None, 'Rqb', rst='rr')

    group('output splitter', 'p = not Rqb (1.3/1.3: low threshold, Qb\'s dip at a clock edge does not '
          'pass); div through two inverters, divb through an always-on transmission gate (0.84/1.68, '
          'same widths as the first inverter, so equal delay) and one inverter; drivers 1.3/2.6 into '
          'about 10 fF; weak cross-coupled pair (0.42/0.42; equal P and N gave the least skew spread over '
          'ss/125 C and ff/-40 C)')
    inv('o0', 'Rqb', 'p', s['wo0n'], s['wo0p'])
    inv('oa1', 'p', 'pa', s['woa1n'], s['woa1p'])
    inv('oa2', 'pa', 'div', s['won'], s['wop'])
    fet('nfet_01v8', 'MNtg', 'pb', 'vdd', 'p', s['wtgn'])
    fet('pfet_01v8', 'MPtg', 'pb', 'vss', 'p', s['wtgp'])
    inv('ob2', 'pb', 'divb', s['won'], s['wop'])
    inv('ox1', 'div', 'divb', s['wxn'], s['wxp'])
    inv('ox2', 'divb', 'div', s['wxn'], s['wxp'])
    cap('Cw_div', 'div', '3f', 'estimated wire load')
    cap('Cw_divb', 'divb', '3f', 'estimated wire load')
    return out


def schematic(s):
    sh = Sheet('div', (0, -760), num=str)
    sh.text(0, -700, TITLE, 0.6)
    for i, t in enumerate(ARCH):
        sh.text(0, -640 + 22 * i, t, 0.3)
    for i, (kind, net) in enumerate(PINS):
        sh.pin(kind, -300, -400 + 30 * i, i + 1, net)
    gy = 0
    for title, comment, devs in groups(s):
        sh.text(0, gy, '%s: %s' % (title, comment), 0.25)
        gy += 60
        for k, dev in enumerate(devs):
            if k and k % 12 == 0:          # rows of 12 devices, 160 apart
                gy += 140
            cx, cy = 40 + 160 * (k % 12), gy + 40
            if dev[0] == 'fet':
                _, model, name, d, g, src, b, w, l = dev
                sh.fet(cx, cy, model, name, w, l)
                top, bot = (d, src) if model.startswith('n') else (src, d)
                sh.label(cx + 20, cy - 30, top)
                sh.label(cx + 20, cy + 30, bot)
                sh.label(cx - 20, cy, g, 0)
                sh.label(cx + 20, cy, b)
            else:
                _, name, a, val, note = dev
                sh.cap(cx, cy, name, val)
                sh.label(cx, cy - 30, a)
                sh.label(cx, cy + 30, 'vss')
                sh.text(cx + 20, cy + 40, note, 0.15)
        if devs and len(devs) % 12 == 0:   # a full last row moves on like the others
            gy += 140
        gy += 200
    return sh.save()


if __name__ == '__main__':
    run('div', __doc__, SIZES, schematic)
