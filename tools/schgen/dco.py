#!/usr/bin/env python3
"""Generate cells/dco.sch: the oscillator (three current-starved stages, a 6-bit MIM band bank on
every node, an 11-bit steered PMOS fine DAC, input buffers and the ck/ckb output) as an xschem
schematic, one kit device per instance, with the reason for each size beside it.
cells/dco.sch is generated from this file; edit here, then rerun.

    python3 tools/schgen/dco.py [-o cells/dco.sch] [--set '{"nbase": 8}']
"""
from xsch import Sheet, run

# sizes in um, counts in units; every one is explained beside its device below
SIZES = dict(
    wni=8.0, lni=0.15, wpi=20.0, lpi=0.15,   # ring stage: inverting NMOS (lvt) and PMOS
    wns=2.0, lns=0.5, wps=5.0, lps=0.5,      # starving unit = reference diode geometry
    mst=7,                                   # starving units per stage
    nbase=8,                                 # base current: bias PMOS units (W=2 L=1) at vbp
    wsw=0.42, cunit=1.0,                     # bank: switch W per unit, MIM unit side
    keeper=1, wkp=0.42, lkp=0.15,            # bank: bottom-plate keeper (one per plate, gate at vbn); see KEEPER_NOTES
    wtn=1.0, wtp=2.0,                        # tap inverter
    cw_ring=5, cw_ck=5,                      # wire loads (fF)
    wdu=1.0, ldu=2.0, nh=33,                 # DAC unit (PMOS) and the H-group diode count
    wdd=0.5,                                 # dump diode W (L = lns)
    wfl=0.42, lfl=16.0, nfl=65,              # L-group NMOS mirror and diode count
)

# Bottom-plate keeper (keeper=1, the default; keeper=0 leaves the plates floating). It removes
# the band-history drift, which the loop can't follow (a band
# settles to 2e-5 within 50 ns at tt, 27 C and ss, 125 C, from below or above), but at 3-10 uA
# (ff, 125 C) it loads the small plates: the 1-unit plate swings 0.36 V instead of following the
# node, band 32 runs faster than band 31 at ff, 1.89 V (-40 and 125 C), and the least band
# overlap at ss, 125 C, 1.71 V falls from 27 to 21 % (dco bench, simulated). A keeper whose
# current scales with its plate (tens of nA a unit) is the next step.
# Its reasons, beside the keepers of each node:
KEEPER_NOTES = {
    5: 'plate keeper: an off plate left floating dipped below vss and pumped up, so f drifted (1e-3 in 100 ns, '
       'simulated); at vbn (0.73-0.81 V) it sinks 1-4 uA at tt (0.2-10 uA over corners, op), holds the dip '
       'at -0.1 to -0.2 V: after a band step f is within 1.1e-4 at 20 ns and 2e-5 at 50 ns (simulated)',
    4: 'W/L minimum: least junction and gate on the plate (f at band 0 -0.6 %, ss -40 C, simulated); a keeper to vdd '
       'drove the plate to 2.8 V, one across the MIM cost 4-7 % of f (simulated)',
    0: 'keeper on the 1-unit plate: it loads it (off swing 0.9 V against 1.45 V on the 32-unit plate), so the '
       'bit-0 step is ~0.8x the mean step and an odd-to-even step ~1.3x (tt, 125 C, simulated)',
}

PORTS = ([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vbp'), ('ipin', 'vbn'), ('ipin', 'en')]
         + [('ipin', 'band[%d]' % i) for i in range(5, -1, -1)]
         + [('ipin', 'fine[%d]' % i) for i in range(10, -1, -1)]
         + [('opin', 'ck'), ('opin', 'ckb')])


class Grid:
    """Device positions, row by row, ncol to a row."""

    def __init__(self, x0, y0, dx=1100, dy=170, ncol=4):
        self.x0, self.y0, self.dx, self.dy, self.ncol, self.i = x0, y0, dx, dy, ncol, 0

    def next(self):
        c, r = self.i % self.ncol, self.i // self.ncol
        self.i += 1
        return self.x0 + c * self.dx, self.y0 + r * self.dy

    def row(self):
        if self.i % self.ncol:
            self.i += self.ncol - self.i % self.ncol


def schematic(p):
    sh = Sheet('dco', (0, -1600))

    def fet(at, model, name, d, g, s, b, W, L, mult=1, note=None):
        x, y = at
        sh.fet(x, y, model, name, W, L, 1, mult)
        top, bot = (s, d) if model.startswith('pfet') else (d, s)
        sh.label(x + 20, y - 30, top)
        sh.label(x + 20, y + 30, bot)
        sh.label(x - 20, y, g, 0)
        sh.label(x + 20, y, b)
        if note:
            sh.text(x + 90, y - 10, note)

    def inv(at, name, a, z, wn, wp, note=None):
        x, y = at
        fet((x, y), 'pfet_01v8', name + 'P', z, a, 'vdd', 'vdd', wp, 0.15)
        fet((x + 500, y), 'nfet_01v8', name + 'N', z, a, 'vss', 'vss', wn, 0.15, note=note)

    def mim(at, name, a, b, W, L, mf, note):
        x, y = at
        sh.mim(x, y, name, W, L, mf)
        sh.label(x, y - 30, a)
        sh.label(x, y + 30, b)
        sh.text(x + 90, y - 10, note)

    def capw(at, net, val):
        x, y = at
        sh.cap(x, y, 'Cw_' + net, '%df' % val, defaults=True)
        sh.label(x, y - 30, net)
        sh.label(x, y + 30, 'vss')
        sh.text(x + 40, y - 10, 'estimated wire load')

    for k, (kind, net) in enumerate(PORTS, 1):
        sh.pin(kind, -1200, -1400 + 30 * (k - 1), k, net)

    # ---------------------------------------------------------------- logic input buffers
    g = Grid(0, -1400, dx=1100, ncol=2)
    sh.text(0, -1560, 'dco: three current-starved stages, 6-bit MIM band bank per node, 11-bit steered PMOS fine DAC', 0.4)
    sh.text(0, -1510, 'Input buffers: each logic pin sees one minimum inverter (~2 fF); the second inverter drives the wide gates.', 0.25)
    inv(g.next(), 'IEN', 'en', 'enb', 0.42, 0.84, note='en buffer: minimum load on the pin')
    inv(g.next(), 'IEI', 'enb', 'eni', 0.42, 0.84, note='eni = en restored, drives en-switch gates')
    for j in range(5, -1, -1):
        wn = 0.42 if j < 3 else 1.0 * 2 ** (j - 3)
        inv(g.next(), 'BI%d' % j, 'band[%d]' % j, 'bandb%d' % j, 0.42, 0.84, note='band[%d] pin: one minimum inverter' % j)
        inv(g.next(), 'BD%d' % j, 'bandb%d' % j, 'bsw%d' % j, wn, 2 * wn,
            note='drives 3x%d switch gates; static, slow edge is fine' % 2 ** j)
    for j in range(10, -1, -1):
        inv(g.next(), 'FI%d' % j, 'fine[%d]' % j, 'fb%d' % j, 0.42, 0.84,
            note='fine[%d] pin: one minimum inverter; fb = complement' % j)
        inv(g.next(), 'FD%d' % j, 'fb%d' % j, 'ft%d' % j, 0.42, 0.84, note='ft = true, same edge time as fb within one gate')

    # ---------------------------------------------------------------- reference branch
    g = Grid(2600, -1400, dx=1100, ncol=2)
    sh.text(2600, -1560, 'Reference branch: base %d x I_u from vbp plus the fine DAC (0 to %.1f uA), summed into one lvt '
            'diode at vn' % (p['nbase'], (31 + 63 / 64) * 10.0 / p['nh']), 0.25)
    sh.text(2600, -1520, 'every stage mirrors it %d:1 on both the NMOS and the PMOS side (about %.2f mA on each edge).'
            % (p['mst'], p['mst'] * p['nbase'] * 10 * 1.06 / 1e3), 0.25)
    fet(g.next(), 'nfet_01v8', 'MGN', 'vbl', 'eni', 'vbp', 'vss', 1, 0.15,
        note='en pass gate vbp -> vbl: no DC current, so no drop; with the gate caps it also filters vbp')
    fet(g.next(), 'pfet_01v8', 'MGP', 'vbl', 'enb', 'vbp', 'vdd', 1, 0.15)
    fet(g.next(), 'pfet_01v8', 'MGO', 'vbl', 'eni', 'vdd', 'vdd', 0.42, 0.15,
        note='en = 0: vbl to vdd, so base, DAC and its legs carry nothing')
    fet(g.next(), 'pfet_01v8', 'MB', 'vn', 'vbl', 'vdd', 'vdd', 2, 1, p['nbase'],
        note='base: %d bias units (W=2 L=1, I_u each)' % p['nbase'])
    fet(g.next(), 'nfet_01v8_lvt', 'MND', 'vn', 'vn', 'vss', 'vss', p['wns'], p['lns'],
        note='reference diode = starving unit; L=%s: long for flicker and mirror accuracy' % p['lns'])
    fet(g.next(), 'nfet_01v8', 'MNO', 'vn', 'enb', 'vss', 'vss', 0.42, 0.15,
        note='en = 0: vn to vss, NMOS starving devices off')
    fet(g.next(), 'nfet_01v8_lvt', 'MNP', 'vp', 'vn', 'vss', 'vss', p['wns'], p['lns'],
        note='copies I_ref into the PMOS diode')
    fet(g.next(), 'pfet_01v8', 'MPD', 'vp', 'vp', 'vdd', 'vdd', p['wps'], p['lps'],
        note='PMOS reference diode = PMOS starving unit')
    x, y = g.next()
    fet((x, y), 'pfet_01v8', 'MPO', 'vp', 'eni', 'vdd', 'vdd', 0.42, 0.15,
        note='en = 0: vp to vdd, PMOS starving devices off')

    # ---------------------------------------------------------------- fine DAC
    g.row()
    ih = 1e4 / p['nh']          # H-group unit current, nA (10 uA over nh diode units)
    sh.text(x - 1100, y + 140, 'Fine DAC: LSB = %.2f nA = %.0f ppm of the base current. The ring\'s frequency moves ~0.6x '
            'its current (simulated), so this is ~35 ppm of frequency.' % (ih / 64, ih / 64 / (p['nbase'] * 1e4) * 1e6), 0.25)
    sh.text(x - 1100, y + 175, 'A device for a few nA would be absurd, so the DAC has two scaled legs: one NMOS bias unit '
            'at vbn (10 uA) out of a diode of %d DAC units sets vfh' % p['nh'], 0.25)
    sh.text(x - 1100, y + 210, '(unit = 64 LSB, bits 10..6); one vfh unit, turned by a 1:1 NMOS copy, into a diode of 65 '
            'DAC units sets vfl (unit = 1 LSB, bits 5..0).', 0.25)
    g.i += 2
    g.row()
    g.i += 2
    fet(g.next(), 'nfet_01v8_lvt', 'MFH', 'fhd', 'vbn', 'vss', 'vss', 1, 1,
        note='one NMOS bias unit at vbn: sinks I_u = 10 uA (1 gate on vbn)')
    fet(g.next(), 'nfet_01v8', 'MFHE', 'vfh', 'eni', 'fhd', 'vss', 1, 0.15,
        note='en switch in the drain: no effect on the copy while on')
    fet(g.next(), 'pfet_01v8', 'MFHD', 'vfh', 'vfh', 'vdd', 'vdd', p['wdu'], p['ldu'], p['nh'],
        note='%d DAC units in parallel: unit current = 10 uA / %d' % (p['nh'], p['nh']))
    fet(g.next(), 'pfet_01v8', 'MFHO', 'vfh', 'eni', 'vdd', 'vdd', 0.42, 0.15, note='en = 0: vfh to vdd')
    fet(g.next(), 'pfet_01v8', 'MFL1', 'fln', 'vfh', 'vdd', 'vdd', p['wdu'], p['ldu'], note='one vfh unit = 64 LSB')
    fet(g.next(), 'nfet_01v8_lvt', 'MFL2', 'fln', 'fln', 'vss', 'vss', p['wfl'], p['lfl'],
        note='1:1 NMOS mirror of one vfh unit (%.2f uA); L=%g: large gate area for matching at this current'
             % (10.0 / p['nh'], p['lfl']))
    fet(g.next(), 'nfet_01v8_lvt', 'MFL3', 'vfl', 'fln', 'vss', 'vss', p['wfl'], p['lfl'])
    fet(g.next(), 'pfet_01v8', 'MFLD', 'vfl', 'vfl', 'vdd', 'vdd', p['wdu'], p['ldu'], p['nfl'],
        note='%d DAC units: unit current = 1 LSB; one unit over 64 absorbs the +1.5 %% of the NMOS copy (simulated), '
             'so the 63 -> 64 step stays positive' % p['nfl'])
    fet(g.next(), 'pfet_01v8', 'MFLO', 'vfl', 'eni', 'vdd', 'vdd', 0.42, 0.15, note='en = 0: vfl to vdd')
    g.row()
    for j in range(10, -1, -1):
        bias, m = ('vfh', 2 ** (j - 6)) if j >= 6 else ('vfl', 2 ** j)
        fet(g.next(), 'pfet_01v8', 'MC%d' % j, 'dc%d' % j, bias, 'vdd', 'vdd', p['wdu'], p['ldu'], m,
            note='bit %d: %d unit(s) at %s = %d LSB' % (j, m, bias, 2 ** j))
        fet(g.next(), 'pfet_01v8', 'MS%d' % j, 'vn', 'fb%d' % j, 'dc%d' % j, 'vdd', 0.42, 0.15,
            note='to the ring when fine = 1')
        fet(g.next(), 'pfet_01v8', 'MD%d' % j, 'dump', 'ft%d' % j, 'dc%d' % j, 'vdd', 0.42, 0.15,
            note='to the dump when fine = 0 (no glitch on the ring)')
        g.row()
    fet(g.next(), 'nfet_01v8_lvt', 'MDD', 'dump', 'dump', 'vss', 'vss', p['wdd'], p['lns'],
        note='dump diode: holds the dump near vn\'s level so a steered cell keeps its drain voltage')

    # ---------------------------------------------------------------- ring
    g = Grid(5200, -1400, dx=1100, ncol=4)
    sh.text(5200, -1560, 'Ring: three starved stages; every node carries the same bank, tap and en devices (C0 ~ 70 fF, '
            'bank 63 x 2.4 fF: range ~3.5:1, largest step ~4 %).', 0.25)
    for k in (1, 2, 3):
        a = 'n%d' % ((k + 1) % 3 + 1)    # input: n3 -> n1, n1 -> n2, n2 -> n3
        z = 'n%d' % k
        fet(g.next(), 'pfet_01v8', 'MPS%d' % k, 'sp%d' % k, 'vp', 'vdd', 'vdd', p['wps'], p['lps'], p['mst'],
            note='PMOS starving: %d units of the PMOS diode (L=0.5 against flicker)' % p['mst'])
        fet(g.next(), 'pfet_01v8', 'MPI%d' % k, z, a, 'sp%d' % k, 'vdd', p['wpi'], p['lpi'],
            note='inverting PMOS, L=%s: W/L 6x the starving PMOS so the source, not the switch, sets the edge' % p['lpi'])
        fet(g.next(), 'nfet_01v8_lvt', 'MNI%d' % k, z, a, 'sn%d' % k, 'vss', p['wni'], p['lni'],
            note='inverting NMOS lvt, L=%s: at 2x min the W for the same W/L quadruples the gate load and halves the '
                 'tuning sensitivity (simulated), so speed does not allow it' % p['lni'])
        fet(g.next(), 'nfet_01v8_lvt', 'MNS%d' % k, 'sn%d' % k, 'vn', 'vss', 'vss', p['wns'], p['lns'], p['mst'],
            note='NMOS starving: %d units of the reference diode' % p['mst'])
        # en forcing: n1, n3 low, n2 high; every node gets one of each (unused ones held off)
        ng = 'enb' if k != 2 else 'vss'
        pg = 'eni' if k == 2 else 'vdd'
        fet(g.next(), 'nfet_01v8', 'MEN%d' % k, z, ng, 'vss', 'vss', 0.42, 0.15,
            note='en = 0 holds n1, n3 low' if k != 2 else 'dummy: equal load')
        fet(g.next(), 'pfet_01v8', 'MEP%d' % k, z, pg, 'vdd', 'vdd', 0.42, 0.15,
            note='en = 0 holds n2 high' if k == 2 else 'dummy: equal load')
        capw(g.next(), z, p['cw_ring'])
        g.row()
        for j in range(5, -1, -1):
            mim(g.next(), 'C%d%d' % (k, j), z, 'b%d%d' % (k, j), p['cunit'], p['cunit'], 2 ** j,
                note='%d x %gx%g um MIM = %d x 2.6 fF; 1 um is the kit\'s smallest capm width (capm.1)'
                     % (2 ** j, p['cunit'], p['cunit'], 2 ** j))
            fet(g.next(), 'nfet_01v8', 'MW%d%d' % (k, j), 'b%d%d' % (k, j), 'bsw%d' % j, 'vss', 'vss', p['wsw'], 0.15,
                2 ** j, note='switch, %d x W=0.42: Ron*Cu ~ 10 ps; off it leaves ~0.3 fF a unit' % 2 ** j)
            if p['keeper']:
                fet(g.next(), 'nfet_01v8', 'MK%d%d' % (k, j), 'b%d%d' % (k, j), 'vbn', 'vss', 'vss', p['wkp'], p['lkp'],
                    note=KEEPER_NOTES.get(j, 'keeper: as MK%d5 (0 V across it while the switch is on)' % k))
        g.row()
        # level-restoring tap, equal on every node
        inv(g.next(), 'T%d' % k, z, 't%d' % k, p['wtn'], p['wtp'], note='tap: equal load on every node')
        g.row()

    # ---------------------------------------------------------------- output
    # t1 -> c1 (n1 phase); pa = inv(c1), pb = pass gate (c1); latch; ck = inv(pa), ckb = inv(pb)
    for name, a, z, wn, note in [('O1', 't1', 'c1', 1, 'restores t1 (n1 phase)'),
                                 ('O2', 't2', 'd2', 1, 'dummy: equal tap load on n2'),
                                 ('O3', 't3', 'd3', 1, 'dummy: equal tap load on n3'),
                                 ('OA', 'c1', 'pa', 1, 'inverting path')]:
        inv(g.next(), name, a, z, wn, 2 * wn, note=note)
        g.row()
    fet(g.next(), 'nfet_01v8', 'OBN', 'pb', 'vdd', 'c1', 'vss', 1, 0.15,
        note='pass gate: non-inverting path with one gate\'s delay')
    fet(g.next(), 'pfet_01v8', 'OBP', 'pb', 'vss', 'c1', 'vdd', 2, 0.15)
    g.row()
    inv(g.next(), 'OL1', 'pa', 'pb', 0.42, 0.84, note='weak cross-coupled pair: pulls pa/pb crossings together')
    g.row()
    inv(g.next(), 'OL2', 'pb', 'pa', 0.42, 0.84)
    g.row()
    inv(g.next(), 'OCK', 'pa', 'ck', 2, 4, note='ck driver: div ck input + wire')
    g.row()
    inv(g.next(), 'OCB', 'pb', 'ckb', 2, 4, note='ckb driver: obuf input + wire')
    g.row()
    for net in ('ck', 'ckb'):
        capw(g.next(), net, p['cw_ck'])
    return sh.save()


if __name__ == '__main__':
    run('dco', __doc__, SIZES, schematic)
