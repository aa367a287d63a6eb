#!/usr/bin/env python3
"""Generate cells/bbpd.sch: the detector (StrongARM sense amplifier + NAND SR latch) as an
xschem schematic, one kit device per instance, with the reason for each size beside it.

    python3 tools/schgen/bbpd.py [-o cells/bbpd.sch] [--set '{"wsh": 0.6}']

--set overrides sizes by the names in SIZES (used while sizing; the defaults are the cell).
"""
import argparse
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# sizes in um; every one is explained beside its device below
SIZES = dict(
    nst=1,                         # input buffer stages: 1 cross-fed inverter, or 2 in line
    b1p=1.0, b1n=0.42, lb=0.28,   # first input stage
    b2p=2.0, b2n=0.84,             # second input stage (nst=2)
    wt=6.0,                        # tail
    wi=3.0, li=0.15,               # input pair
    wsh=0.42,                      # x-xb short (static path for the side whose input turned off)
    wln=2.0, wlp=1.0,              # cross-coupled NMOS / PMOS
    wpo=0.42, wpx=0.42,            # precharge of sb/rb and of x/xb
    wsp=3.0, wsf=0.42, wsn=1.0,    # SR latch: set pull-up, feedback pull-up, NMOS stack
)

SYM = {'n': ('sky130_fd_pr/nfet_01v8.sym', 'nfet_01v8'),
       'p': ('sky130_fd_pr/pfet_01v8.sym', 'pfet_01v8')}


def devices(s):
    """The cell's devices: kind, name, size, terminals and the reason for the size."""
    def fet(kind, name, w, d, g, src, note, l=0.15):
        return dict(kind=kind, name=name, W=w, L=l, d=d, g=g, s=src,
                    b='vdd' if kind == 'p' else 'vss', note=note)

    def cw(name, value, net):
        return dict(kind='c', name=name, value=value, p=net, m='vss', note='estimated wire load')
    if s['nst'] == 1:
        inputs = [
            fet('p', 'MB1P', s['b1p'], 'dbi', 'd', 'vdd',
                'input inverter, cross-fed (dbi = not d); L=0.28: its delay matches the latch aperture to the clk edge '
                '(flip point at tt: -11.8 ps with L=0.15, -3.1 ps with 0.26, -0.7 ps with 0.28)',
                l=s['lb']),
            fet('n', 'MB1N', s['b1n'], 'dbi', 'd', 'vss',
                'minimum W: the divider sees ~4 fF; P/N ~2.4 for equal edges', l=s['lb']),
            fet('p', 'MB2P', s['b1p'], 'di', 'db', 'vdd', 'mirror of MB1P: di = not db', l=s['lb']),
            fet('n', 'MB2N', s['b1n'], 'di', 'db', 'vss', 'mirror of MB1N', l=s['lb'])]
    else:
        inputs = [
            fet('p', 'MB1P', s['b1p'], 'dm', 'd', 'vdd',
                'input buffer stage 1 (d to dm): small, light load; its L sets the delay that '
                'matches the latch aperture to the clk edge', l=s['lb']),
            fet('n', 'MB1N', s['b1n'], 'dm', 'd', 'vss', 'minimum W: the divider sees ~2 fF; P/N ~2.4', l=s['lb']),
            fet('p', 'MB2P', s['b2p'], 'di', 'dm', 'vdd',
                'stage 2 (dm to di): short L, 4x stage 1, so the input pair sees steep edges'),
            fet('n', 'MB2N', s['b2n'], 'di', 'dm', 'vss', 'stage 2 pull-down'),
            fet('p', 'MB3P', s['b1p'], 'dbm', 'db', 'vdd', 'mirror of MB1P (db to dbm)', l=s['lb']),
            fet('n', 'MB3N', s['b1n'], 'dbm', 'db', 'vss', 'mirror of MB1N', l=s['lb']),
            fet('p', 'MB4P', s['b2p'], 'dbi', 'dbm', 'vdd', 'mirror of MB2P (dbm to dbi)'),
            fet('n', 'MB4N', s['b2n'], 'dbi', 'dbm', 'vss', 'mirror of MB2N'),
            cw('Cw_dm', '0.5f', 'dm'), cw('Cw_dbm', '0.5f', 'dbm')]
    return inputs + [
        fet('n', 'MT', s['wt'], 't', 'clk', 'vss', 'tail: 2x the input W, so t falls within ~20 ps of the clk edge'),
        fet('n', 'MID', s['wi'], 'x', 'di', 't', 'input pair: W=3 for gm and matching; di (= d) high pulls sb low (q = 1)',
            l=s['li']),
        fet('n', 'MIDB', s['wi'], 'xb', 'dbi', 't', 'equal to MID: the two decisions are mirror images', l=s['li']),
        fet('n', 'MSH', s['wsh'], 'x', 'vdd', 'xb',
            'x-xb short, always on: when an input turns off during evaluation its side keeps a path to t; '
            'without it the losing half floated (sb 1.3 V, rb 0.76 V) and 1 ps from the flip point took 624 ps at tt. '
            'Minimum W: little loss of input gain'),
        fet('n', 'MNS', s['wln'], 'sb', 'rb', 'x', 'cross-coupled NMOS, W=2: regeneration gm against the sb/rb load'),
        fet('n', 'MNR', s['wln'], 'rb', 'sb', 'xb', 'mirror of MNS'),
        fet('p', 'MPS', s['wlp'], 'sb', 'rb', 'vdd', 'cross-coupled PMOS: restores the losing side to vdd'),
        fet('p', 'MPR', s['wlp'], 'rb', 'sb', 'vdd', 'mirror of MPS'),
        fet('p', 'MCS', s['wpo'], 'sb', 'clk', 'vdd', 'precharge sb while clk is low (minimum W: little load on sb)'),
        fet('p', 'MCR', s['wpo'], 'rb', 'clk', 'vdd', 'precharge rb'),
        fet('p', 'MCX', s['wpx'], 'x', 'clk', 'vdd', 'precharge x: no memory of the last decision'),
        fet('p', 'MCXB', s['wpx'], 'xb', 'clk', 'vdd', 'precharge xb'),
        cw('Cw_di', '0.5f', 'di'), cw('Cw_dbi', '0.5f', 'dbi'), cw('Cw_x', '0.5f', 'x'), cw('Cw_xb', '0.5f', 'xb'),
        cw('Cw_sb', '1f', 'sb'), cw('Cw_rb', '1f', 'rb'),
        # SR latch of two NAND2: q = NAND(sb, qb), qb = NAND(rb, q)
        fet('p', 'MQP1', s['wsp'], 'q', 'sb', 'vdd', 'NAND q: sb low sets q; W=3: q rises ~40 ps after sb'),
        fet('p', 'MQP2', s['wsf'], 'q', 'qb', 'vdd', 'NAND q, feedback pull-up: minimum W, it only holds q high'),
        fet('n', 'MQN2', s['wsn'], 'q', 'qb', 'nq', 'qb arrives last: its device sits at the output'),
        fet('n', 'MQN1', s['wsn'], 'nq', 'sb', 'vss', 'sb device at the rail'),
        fet('p', 'MRP1', s['wsp'], 'qb', 'rb', 'vdd', 'NAND qb: mirror of the q NAND'),
        fet('p', 'MRP2', s['wsf'], 'qb', 'q', 'vdd', 'NAND qb, feedback pull-up: minimum W'),
        fet('n', 'MRN2', s['wsn'], 'qb', 'q', 'nr', 'q device at the output'),
        fet('n', 'MRN1', s['wsn'], 'nr', 'rb', 'vss', 'rb device at the rail'),
        cw('Cw_q', '3f', 'q'), cw('Cw_qb', '3f', 'qb'),
    ]


PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'clk'), ('ipin', 'd'), ('ipin', 'db'),
        ('opin', 'q'), ('opin', 'qb')]
NOTES = [
    'generated by tools/schgen/bbpd.py',
    'StrongARM latch clocked by the rising clk, then a NAND SR latch that holds q/qb for the whole period.',
    'clk low: sb, rb, x, xb precharged to vdd, the SR latch keeps the last decision.',
    'clk high: d above db discharges sb first, so q = 1 (the divided edge came first: DCO fast).',
    'Every device has its mirror: loads, wires and the SR latch are symmetric so both decisions match.',
]


def schematic(s):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    for i, line in enumerate(NOTES):
        out.append('T {%s} -400 %d 0 0 0.25 0.25 {}' % (line, -400 + 22 * i))
    out.append('T {bbpd: sense-amplifier flip-flop (bang-bang phase detector)} -400 -460 0 0 0.4 0.4 {}')
    ytop = -400 + 22 * len(NOTES) + 40
    for i, (kind, lab) in enumerate(PINS):
        out.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, ytop + 30 * i, i + 1, lab))
    y0 = ytop + 30 * len(PINS) + 80
    count = [0]

    def lab(x, y, net, left=False):
        count[0] += 1
        out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 0 if left else 1, count[0], net))
    for k, d in enumerate(devices(s)):
        x, y = (k % 3) * 520, y0 + (k // 3) * 160
        if d['kind'] == 'c':
            out.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s}' % (x, y, d['name'], d['value']))
            lab(x, y - 30, d['p'], left=True)
            lab(x, y + 30, d['m'], left=True)
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (d['note'], x + 30, y - 10))
            continue
        sym, model = SYM[d['kind']]
        out.append('C {%s} %d %d 0 0 {name=%s W=%g L=%g nf=1 mult=1 model=%s spiceprefix=X}'
                   % (sym, x, y, d['name'], d['W'], d['L'], model))
        top, bot = (d['s'], d['d']) if d['kind'] == 'p' else (d['d'], d['s'])
        lab(x + 20, y - 30, top)
        lab(x - 20, y, d['g'], left=True)
        lab(x + 20, y + 30, bot)
        lab(x + 20, y, d['b'])
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (d['note'], x + 90, y - 10))
    return '\n'.join(out) + '\n'


def main():
    parser = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    parser.add_argument('-o', '--output', default=str(ROOT / 'cells' / 'bbpd.sch'))
    parser.add_argument('--set', default='{}', help='JSON of size overrides')
    args = parser.parse_args()
    sizes = dict(SIZES)
    extra = json.loads(args.set)
    unknown = set(extra) - set(sizes)
    if unknown:
        raise SystemExit('bbpd.py: unknown sizes %s' % ', '.join(sorted(unknown)))
    sizes.update(extra)
    Path(args.output).write_text(schematic(sizes))


if __name__ == '__main__':
    main()
