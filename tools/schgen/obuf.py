#!/usr/bin/env python3
"""Generate cells/obuf.sch: the output buffer (four inverters tapered from the DCO tap to the
100 fF clock pin) as an xschem schematic, one kit device per instance, with the reason for each
size beside it. cells/obuf.sch is generated from this file; edit here, then rerun.

    python3 tools/schgen/obuf.py [-o cells/obuf.sch] [--set '{"r": 2.8}']
"""
from xsch import Sheet, run, table

# sizes in um (L = 0.15 throughout); every one is explained beside its device below
SIZES = dict(
    r=2.8,                      # PMOS/NMOS width ratio, equal for every stage
    wn=[0.42, 1.1, 2.9, 7.5],   # NMOS W of stages 1..4; PMOS W = r * wn, rounded to 0.01
)
NF = [1, 1, 2, 4]               # fingers per stage (both devices)
NODES = ['in', 'n1', 'n2', 'n3', 'out']
WHY = ['stage 1: smallest, ~2 fF on the DCO tap', 'stage 2: taper ~2.6', 'stage 3: taper ~2.6',
       'stage 4: drives the 100 fF pin, 20-80 % edge ~30 ps']

PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'in'), ('opin', 'out')]
NOTES = [
    'Four inverters tapered ~2.6x from the DCO tap ckb to the 100 fF output pin (out in phase with in).',
    'The duty at out follows the duty at in when every stage has equal rise and fall: P/N sets that.',
]


def devices(s):
    r, wn = s['r'], s['wn']
    devs = []
    for k in range(4):
        a, z = NODES[k], NODES[k + 1]
        wp = round(wn[k] * r, 2)
        devs.append(dict(kind='p', name='M%dP' % (k + 1), W=wp, L=0.15, nf=NF[k], d=z, g=a, s='vdd', b='vdd',
                         note='%s; W/nf=%.2f' % (WHY[k], wp / NF[k])))
        devs.append(dict(kind='n', name='M%dN' % (k + 1), W=wn[k], L=0.15, nf=NF[k], d=z, g=a, s='vss', b='vss',
                         note='P/N = %.1f: equal rise and fall, so the duty holds' % r))
        if k < 3:
            devs.append(dict(kind='c', name='Cw_%s' % z, value='%gf' % (1 + k), p=z, m='vss',
                             note='estimated wire load'))
    return devs


def schematic(s):
    sheet = Sheet('obuf', (-400, -460))
    return table(sheet, 'obuf: tapered output buffer', PINS, devices(s), NOTES)


if __name__ == '__main__':
    run('obuf', __doc__, SIZES, schematic)
