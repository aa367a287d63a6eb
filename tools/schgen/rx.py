#!/usr/bin/env python3
"""Generate cells/rx.sch: the reference receiver (three inverters from the 50 MHz pin to ref and
refb) as an xschem schematic, one kit device per instance, with the reason for each size beside
it. cells/rx.sch is generated from this file; edit here, then rerun.

    python3 tools/schgen/rx.py [-o cells/rx.sch] [--set '{"n1": 2.0}']
"""
from xsch import Sheet, run, table

# sizes in um (W; L = 0.15 throughout); every one is explained beside its device below
SIZES = dict(
    n1=2.0, p1=5.0,     # first stage, on the pin
    n2=3.0, p2=7.5,     # ref driver
    n3=0.84, p3=2.0,    # refb stage
)

PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'in'), ('opin', 'ref'), ('opin', 'refb')]
NOTES = [
    'ref = in after two inversions (in phase); refb = ref inverted (three inversions).',
    'The pin sees 1 pF through 50 ohm: input slope ~9 V/ns is set by the source, so',
    'the first stage only has to turn it into a steep edge with little added noise.',
]


def devices(s):
    def fet(kind, name, w, d, g, note):
        rail = 'vdd' if kind == 'p' else 'vss'
        return dict(kind=kind, name=name, W=w, L=0.15, d=d, g=g, s=rail, b=rail, note=note)

    def cw(name, value, net):
        return dict(kind='c', name=name, value=value, p=net, m='vss', note='estimated wire load')
    return [
        fet('p', 'M1P', s['p1'], 'a', 'in',
            'first stage: gate area adds ~%.0f fF to the 1 pF pin; W sets a steep a slope' % (1.5 * (s['n1'] + s['p1']))),
        fet('n', 'M1N', s['n1'], 'a', 'in',
            'P/N 2.5: trip point 0.86 V at tt; the 200 ps input edge keeps the duty within 0.1 %'),
        cw('Cw_a', '1f', 'a'),
        fet('p', 'M2P', s['p2'], 'ref', 'a', 'ref driver: bbpd clk (~10 fF) + dfxtp_1 CLK + refb stage + wire, ~30 fF'),
        fet('n', 'M2N', s['n2'], 'ref', 'a', 'W=3: ref 20-80 % edges 30-43 ps over the corners'),
        cw('Cw_ref', '10f', 'ref'),
        fet('p', 'M3P', s['p3'], 'refb', 'ref', 'refb: third inversion, one buf_2 input + wire'),
        fet('n', 'M3N', s['n3'], 'refb', 'ref', 'small: adds ~4 fF to ref'),
        cw('Cw_refb', '10f', 'refb'),
    ]


def schematic(s):
    sheet = Sheet('rx', (-400, -460))
    return table(sheet, 'rx: inverter receiver for the 50 MHz reference', PINS, devices(s), NOTES)


if __name__ == '__main__':
    run('rx', __doc__, SIZES, schematic)
