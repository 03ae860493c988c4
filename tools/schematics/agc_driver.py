# ============================================================================
# agc_driver.py   Device list of the agc_driver schematic
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schgen import write  # noqa: E402

N, P, R = 'nfet_01v8', 'pfet_01v8', 'res_high_po'

bias = [
    (N, 'M1', dict(W=10, L=2, nf=5), dict(d='ibias_agc', g='ibias_agc', s='vss', b='vss'),
     'ibias_agc diode, 5 units of 2/2 at 5 uA'),
    (N, 'M2', dict(W=4, L=2, nf=2), dict(d='bias_p', g='ibias_agc', s='vss', b='vss'),
     '10 uA to the pfet bias'),
    (P, 'M3', dict(W=20, L=5, nf=2), dict(d='bias_p', g='bias_p', s='vdd', b='vdd'),
     'pfet bias diode'),
]

shift = [
    (P, 'M4', dict(W=20, L=5, nf=2), dict(d='shift_ctl', g='bias_p', s='vdd', b='vdd'),
     '10 uA, 100 um2 to match'),
    (P, 'M5', dict(W=20, L=5, nf=2), dict(d='shift_ref', g='bias_p', s='vdd', b='vdd'),
     '10 uA, 100 um2 to match'),
    (P, 'M6', dict(W=200, L=1, nf=20), dict(d='vss', g='vctl', s='shift_ctl', b='shift_ctl'),
     'own well, 200 um2 for 0.6 mV offset'),
    (P, 'M7', dict(W=200, L=1, nf=20), dict(d='vss', g='vref', s='shift_ref', b='shift_ref'),
     'own well, 200 um2 for 0.6 mV offset'),
]

pair = [
    (N, 'M8', dict(W=60, L=1, nf=6), dict(d='fold_ctl', g='shift_ctl', s='source_ctl', b='vss'),
     '20 uA near weak inversion'),
    (N, 'M9', dict(W=60, L=1, nf=6), dict(d='fold_ref', g='shift_ref', s='source_ref', b='vss'),
     '20 uA near weak inversion'),
    (R, 'R1', dict(W=2.85, L=10), dict(p='source_ctl', m='tail', b='vss'),
     '1.2 kohm, wide for matching'),
    (R, 'R2', dict(W=2.85, L=10), dict(p='source_ref', m='tail', b='vss'),
     '1.2 kohm, wide for matching'),
    (N, 'M10', dict(W=16, L=2, nf=8), dict(d='tail', g='ibias_agc', s='vss', b='vss'),
     '8 units, 40 uA tail'),
]

fold = [
    (P, 'M11', dict(W=52, L=5, nf=8), dict(d='fold_ctl', g='bias_p', s='vdd', b='vdd'),
     '25 uA, sets the output limit'),
    (P, 'M12', dict(W=52, L=5, nf=8), dict(d='fold_ref', g='bias_p', s='vdd', b='vdd'),
     '25 uA, sets the output limit'),
    (P, 'M13', dict(W=4, L=1, nf=1), dict(d='sum', g='vss', s='fold_ctl', b='fold_ctl'),
     'gate on vss, holds fold_ctl near 1.2 V'),
    (P, 'M14', dict(W=4, L=1, nf=1), dict(d='mirror', g='vss', s='fold_ref', b='fold_ref'),
     'gate on vss, holds fold_ref near 1.2 V'),
    (N, 'M15', dict(W=6, L=3, nf=2), dict(d='mirror', g='mirror', s='vss', b='vss'),
     'reference-side diode'),
    (N, 'M16', dict(W=6, L=3, nf=2), dict(d='sum', g='mirror', s='vss', b='vss'),
     'subtracts the reference side'),
    (N, 'M17', dict(W=2, L=6, nf=1), dict(d='mirror', g='ibias_agc', s='vss', b='vss'),
     'threshold, 1.9 uA, about 7 mV of vctl - vref'),
]

output = [
    (P, 'M18', dict(W=6, L=0.35, nf=3), dict(d='sum', g='sum', s='vdd', b='vdd'),
     'output diode, 3 fingers'),
    (P, 'M19', dict(W=26, L=0.35, nf=13), dict(d='vg_shunt', g='sum', s='vdd', b='vdd'),
     'x4.3 into the gate resistor'),
    (P, 'M20', dict(W=20, L=0.35, nf=10), dict(d='adapt_sum', g='sum', s='vdd', b='vdd'),
     'x3.3 copy for i_adapt'),
    (R, 'R3', dict(W=0.35, L=20), dict(p='vg_shunt', m='rest', b='vss'),
     '20 kohm, gate pole above 30 MHz when hot'),
    (N, 'M21', dict(W=5, L=0.15, nf=1), dict(d='rest', g='rest', s='vss', b='vss'),
     'one finger of the shunt'),
    (P, 'M22', dict(W=0.42, L=6, nf=1), dict(d='rest', g='bias_p', s='vdd', b='vdd'),
     '0.38 uA, rest 80 to 140 mV below threshold'),
]

adapt = [
    (N, 'M23', dict(W=1.7, L=2, nf=1), dict(d='adapt_sum', g='ibias_agc', s='vss', b='vss'),
     'adapt threshold, 4 uA'),
    (N, 'M24', dict(W=4, L=0.5, nf=1), dict(d='adapt_sum', g='adapt_sum', s='vss', b='vss'),
     'adapt diode'),
    (N, 'M25', dict(W=16, L=0.5, nf=4), dict(d='adapt_gate', g='adapt_sum', s='vss', b='vss'),
     'x4'),
    (P, 'M26', dict(W=30, L=0.5, nf=6), dict(d='adapt_gate', g='adapt_gate', s='vdd', b='vdd'),
     'adapt output diode'),
    (P, 'M27', dict(W=180, L=0.5, nf=36), dict(d='i_adapt', g='adapt_gate', s='vdd', b='vdd'),
     'x6, 500 uA into a pin at 0.8 to 1 V'),
]

write(sys.argv[1],
      '============================================================\n'
      'agc_driver.sch   AGC control to shunt gate and bias current\n'
      '============================================================',
      ['vctl', 'vref', 'i_adapt', 'vg_shunt', 'ibias_agc', 'vdd', 'vss'],
      [('Bias\n----', bias),
       ('Level shifters\n--------------', shift),
       ('V-to-I pair\n-----------', pair),
       ('Fold, subtraction and threshold\n-------------------------------', fold),
       ('Output mirror and shunt gate\n----------------------------', output),
       ('Adaptive bias output\n--------------------', adapt)])
