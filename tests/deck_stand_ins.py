# ---------------------------------------------------------------------------------------------
# deck_stand_ins.py  behavioural cells and a runner for the known-answer runs of the ring decks
# ---------------------------------------------------------------------------------------------
import re
import subprocess

VDD = 1.8

# the band and fine codes on the dco's pins, as numbers in a B-source
BAND = " + ".join(f"{2 ** k}*(v(b{k}) > {VDD / 2})" for k in range(6))
FINE = " + ".join(f"{2 ** k}*(v(f{k}) > {VDD / 2})" for k in range(11))
DCO_PORTS = "vdd vss vbp vbn en " + " ".join(f"b{k}" for k in range(5, -1, -1)) + " " + \
            " ".join(f"f{k}" for k in range(10, -1, -1)) + " ck ckb"

# the other cells a ring deck instantiates: bias as two resistors, the divider as a load, obuf
# as a wire
OTHERS = """
.subckt bias vdd vss en byp vbp vbn
rp vbp vdd 1k
rn vbn vss 1k
.ends
.subckt div vdd vss ck rst n4 n3 n2 n1 n0 div divb
rl ck vss 1meg
.ends
.subckt obuf vdd vss in out
bo out 0 v = v(in)
.ends
"""


def dco(frequency, body):
    """The dco subcircuit: a phase integrator at the B-source expression `frequency`, then the
    lines of `body` that make its outputs from v(ph)."""
    return f"""
.subckt dco {DCO_PORTS}
bf 0 ph i = {frequency}
cph ph 0 1
rph ph 0 1e12
{body}
.ends
"""


def run_deck(deck, tmp_path, cells, timeout):
    """The deck with `cells` in place of the transistor cells, at vdd = VDD; its figures and log."""
    lines = deck.read_text().split("\n")
    text = "\n".join([lines[0], f".param vdd={VDD}", cells + OTHERS] + lines[1:])
    (tmp_path / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)", log, re.M)}
    return figures, log
