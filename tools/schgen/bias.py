#!/usr/bin/env python3
"""Generate cells/bias.sch: the bias generator (beta multiplier on res_high_po, start-up leg,
falling-with-temperature leg, filtered vbp with bypass, vbn diode) as an xschem schematic, one kit
device per instance, with the reason for each size beside it.
cells/bias.sch is generated from this file; edit here, then rerun.

    python3 tools/schgen/bias.py [-o cells/bias.sch] [--set '{"NF": 18}']
"""
from xsch import Sheet, run

# sizes in um, counts in units; every one is explained beside its device below
SIZES = dict(
    NF=18,             # falling-leg multiplier: mult of MC
    RSL=31.3,          # RS length (sets I_b)
    R2L=210,           # R2 length (sets I_c)
    RFL=330,           # RF length (filter R)
    CD_MF=1, CDW=15,   # CD: M8-M9 loop compensation, MF units of CDW x CDW
    M8W=10, M8L=1,     # M8: the V_GS reference of the falling leg
    CF_MF=4,           # CF: filter C, units of 30 x 30
)

MODEL = {'n': 'nfet_01v8', 'nl': 'nfet_01v8_lvt', 'p': 'pfet_01v8', 'pl': 'pfet_01v8_lvt'}
PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'en'), ('ipin', 'byp'), ('opin', 'vbp'), ('opin', 'vbn')]
X0, DX, Y0, DY = -200, 900, -600, 130     # three columns of devices


def schematic(P):
    sh = Sheet('bias', (-600, -940))
    col = {}

    def at(c):
        col[c] = col.get(c, 0) + 1
        return X0 + DX * c, Y0 + DY * (col[c] - 1)

    def fet(kind, name, c, d, g, s, b, W, L, m, why):
        x, y = at(c)
        sh.fet(x, y, MODEL[kind], name, W, L, 1, m)
        top, bot = (s, d) if kind.startswith('p') else (d, s)
        sh.label(x + 20, y - 30, top)
        sh.label(x + 20, y + 30, bot)
        sh.label(x - 20, y, g, 0)
        sh.label(x + 20, y, b)
        if why:
            sh.text(x + 70, y - 10, why)

    def res(name, c, p, m, b, W, L, why):
        x, y = at(c)
        sh.res(x, y, name, W, L)
        sh.label(x, y - 30, p)
        sh.label(x, y + 30, m)
        sh.label(x - 20, y, b, 0)
        sh.text(x + 70, y - 10, why)

    def mim(name, c, top, bot, W, L, MF, why):
        x, y = at(c)
        sh.mim(x, y, name, W, L, MF)
        sh.label(x, y - 30, top)
        sh.label(x, y + 30, bot)
        sh.text(x + 70, y - 10, why)

    def wire_c(name, c, p, m, value, why):
        x, y = at(c)
        sh.cap(x, y, name, value, defaults=True)
        sh.label(x, y - 30, p)
        sh.label(x, y + 30, m)
        sh.text(x + 70, y - 10, why)

    # title and description
    T = [
        'bias: beta multiplier on res_high_po, start-up leg, falling-with-temperature leg, filtered vbp',
        'Sum q = I_b (MB, rising +0.26 %/C) + NF/12 of I_c = V_GS(M8)/R2 (MC, falling -0.22 %/C); MK:MQ = 4 into '
        'the 4-unit vbp diode.',
        'I_u temperature coefficient (benches/bias_tc.sp, -40...125 C): +6 ppm/C tt, -17 ppm/C ss, +73 ppm/C ff. '
        'MK mult (8) scales I_u, not its coefficient (7: -12 %, < 3 ppm/C).',
        'FALLING-LEG MULTIPLIER: NF = mult of MC (now %s). One step of NF moves the I_u temperature coefficient '
        'by about -62 ppm/C' % P['NF'],
        '(-57 to -69 ppm/C per step over NF = 16...20 at tt, ss and ff; benches/bias_tc.sp) and I_u itself by '
        'about +3.2 %.',
        'vbp: vbp_raw diode (4 units, 40 uA) -> RF (res_high_po) -> vbp, CF (cap_mim_m3_1) to vdd: pole 64 kHz tt, '
        '49 kHz ss, 84 kHz ff -40 C (ac, 18 unit gates on vbp).',
        'MSW closes RF while byp = 1 (fast settling in the bias wait); MDU (half size, driven by bypb) takes back '
        'the channel charge when it opens.',
        'en = 0: no current, vbp at vdd (through RF), vbn at vss.',
    ]
    for i, t in enumerate(T):
        sh.text(-600, -900 + 30 * i, t, 0.3 if i == 0 else 0.22)

    # ports, in the interface's order
    for i, (kind, net) in enumerate(PINS):
        sh.pin(kind, -600, -650 + 30 * i, i + 1, net)

    # column 0: logic inverters, power-down and start-up
    sh.text(X0 - 100, Y0 - 70, 'local inverters, power-down switches, start-up', 0.25)
    fet('p', 'MIEP', 0, 'enb', 'en', 'vdd', 'vdd', 0.84, 0.15, 1,
        'en inverter: minimum size (en also drives MPU1-3: a few fF in all)')
    fet('n', 'MIEN', 0, 'enb', 'en', 'vss', 'vss', 0.42, 0.15, 1, '')
    fet('p', 'MIBP', 0, 'bypb', 'byp', 'vdd', 'vdd', 0.84, 0.15, 1,
        'byp inverter for the dummy: minimum size, tracks the switch edge')
    fet('n', 'MIBN', 0, 'bypb', 'byp', 'vss', 'vss', 0.42, 0.15, 1, '')
    fet('p', 'MPU1', 0, 'p1', 'en', 'vdd', 'vdd', 0.42, 0.15, 1, 'en=0: core PMOS gates to vdd (off)')
    fet('p', 'MPU2', 0, 'pc', 'en', 'vdd', 'vdd', 0.42, 0.15, 1, 'en=0: falling-leg PMOS gates to vdd')
    fet('p', 'MPU3', 0, 'vbp_raw', 'en', 'vdd', 'vdd', 0.42, 0.15, 1,
        'en=0: vbp_raw to vdd; vbp follows through RF (no leaker on vbp itself)')
    fet('n', 'MPD1', 0, 'n1', 'enb', 'vss', 'vss', 0.42, 0.15, 1, 'en=0: core NMOS gates to vss')
    fet('n', 'MPD2', 0, 'd', 'enb', 'vss', 'vss', 0.42, 0.15, 1, 'en=0: follower gate off')
    fet('n', 'MPD3', 0, 'q', 'enb', 'vss', 'vss', 0.42, 0.15, 1, 'en=0: sum node to vss')
    fet('n', 'MPD4', 0, 'vbn', 'enb', 'vss', 'vss', 0.42, 0.15, 1, 'en=0: vbn to vss')
    fet('n', 'MPD5', 0, 's', 'enb', 'vss', 'vss', 0.42, 0.15, 1, 'en=0: start-up off')
    fet('p', 'MSP', 0, 's', 'enb', 'vdd', 'vdd', 0.42, 10, 1,
        'start-up pull-up: 0.8-1.6 uA (L=20 fails the model check at ss)')
    fet('n', 'MSK', 0, 's', 'n1', 'vss', 'vss', 4, 2, 1,
        'copy of M1: can sink I_b (3.0-6.5 uA) against the pull-up once the core runs')
    fet('n', 'MST', 0, 'p1', 's', 'vss', 'vss', 1, 0.5, 1,
        'pulls p1 to vss while s is high: M4 then drives n1 up (p1 may sit below n1: no p1-to-n1 device)')

    # column 1: core and falling leg
    sh.text(X0 + DX - 100, Y0 - 70, 'beta multiplier (I_b) and falling leg (I_c = V_GS(M8)/R2)', 0.25)
    fet('p', 'M3', 1, 'p1', 'p1', 'vdd', 'vdd', 4, 1, 2, 'core PMOS: 2 units; M2 keeps Vds >= 0.47 V at ss -40 C 1.71 V')
    fet('p', 'M4', 1, 'n1', 'p1', 'vdd', 'vdd', 4, 1, 2, '1:1 with M3')
    fet('n', 'M1', 1, 'n1', 'n1', 'vss', 'vss', 4, 2, 1, 'L=2: low DIBL, matched to M2')
    fet('n', 'M2', 1, 'p1', 'n1', 'ns', 'vss', 4, 2, 4, 'K = 4')
    res('RS', 1, 'ns', 'vss', 'vss', 0.69, P['RSL'], 'I_b = 4.3 uA tt ~ 1/(mu RS^2): rises +0.26 %/C')
    fet('p', 'M5', 1, 'd', 'p1', 'vdd', 'vdd', 4, 1, 1, 'one unit: feeds M8 with I_b/2; Vsd >= 0.39 V at ss -40 C')
    fet('nl', 'M8', 1, 'd', 'g', 'vss', 'vss', P['M8W'], P['M8L'], 4,
        'W/L=40 at ~2 uA: weak inversion, V_GS 0.40 V tt falling -0.67 mV/C')
    res('R2', 1, 'g', 'vss', 'vss', 0.69, P['R2L'], 'I_c = V_GS(M8)/R2 = 4.0 uA tt; same width as RS')
    fet('n', 'M9', 1, 'pc', 'd', 'g', 'vss', 2, 1, 1, 'follower: closes the V_GS(M8) loop, carries I_c; Vds >= 0.5 V')
    fet('pl', 'M10', 1, 'pc', 'pc', 'vdd', 'vdd', 4, 4, 12,
        'lvt: low |Vgs| keeps M9 saturated at 1.71 V; L=4: no DIBL drift in the copy')
    mim('CD', 1, 'd', 'vss', P['CDW'], P['CDW'], P['CD_MF'],
        '0.45 pF: dominant pole of the M8-M9 loop (without it the loop rings, and oscillates at ff -40 C)')

    # column 2: sum, output, filter, vbn
    sh.text(X0 + 2 * DX - 100, Y0 - 70, 'sum, vbp diode, filter with bypass, vbn', 0.25)
    fet('p', 'MB', 2, 'q', 'p1', 'vdd', 'vdd', 4, 1, 2, 'rising leg: 2 units = I_b')
    fet('pl', 'MC', 2, 'q', 'pc', 'vdd', 'vdd', 4, 4, P['NF'],
        'FALLING-LEG MULTIPLIER NF = %s: units of I_c/12 (0.33 uA tt)' % P['NF'])
    fet('n', 'MQ', 2, 'q', 'q', 'vss', 'vss', 4, 2, 2,
        'sum diode, low density: MK stays saturated at vbp_raw 0.28 V (ss -40 C)')
    fet('n', 'MK', 2, 'vbp_raw', 'q', 'vss', 'vss', 4, 2, 8, 'x4: 40 uA into the vbp diode')
    fet('p', 'MPO', 2, 'vbp_raw', 'vbp_raw', 'vdd', 'vdd', 2, 1, 4,
        '4 units (40 uA): 1/gm 4.7-5.0 kohm, bypassed time constant ~50 ns')
    res('RF', 2, 'vbp_raw', 'vbp', 'vss', 0.35, P['RFL'], 'filter R 330 kohm tt: sets the pole with CF')
    mim('CF', 2, 'vbp', 'vdd', 30, 30, P['CF_MF'], 'filter C 4 x 30x30 um, 7.3 pF tt; to vdd so vbp follows the supply')
    fet('n', 'MSW', 2, 'vbp_raw', 'byp', 'vbp', 'vss', 0.84, 0.15, 1,
        'bypass: 1.2-1.8 kohm on (gate at vdd, node at 0.28-0.54 V); small for little channel charge')
    fet('n', 'MDU', 2, 'vbp', 'bypb', 'vbp', 'vss', 0.42, 0.15, 1,
        'dummy, half of MSW, on bypb: worst vbp step 0.09 mV (0.18 mV without it, 0.13 mV at full size)')
    fet('p', 'MPN', 2, 'vbn', 'vbp', 'vdd', 'vdd', 2, 1, 1, 'one unit on vbp -> I_u into the vbn diode')
    fet('nl', 'MNN', 2, 'vbn', 'vbn', 'vss', 'vss', 1, 1, 1, 'NMOS unit diode: vbn')
    wire_c('Cw_vbp', 2, 'vbp', 'vss', '20f', 'estimated wire load')
    wire_c('Cw_vbn', 2, 'vbn', 'vss', '10f', 'estimated wire load')
    return sh.save()


if __name__ == '__main__':
    run('bias', __doc__, SIZES, schematic)
