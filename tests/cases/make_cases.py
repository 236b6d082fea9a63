#!/usr/bin/env python3
import math
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

F_LO = 2.4e9
F_RF = 2.41e9
F_RF_LOWER = 2.39e9
F_RF_HIGH = 2.55e9
F_IF = 10e6
F_IF_HIGH = 150e6

GAIN_DB = 11.3
GAIN_HIGH_DB = 9.1
RF_AMPLITUDE = 0.02         # V peak, rfp - rfn


def tone(amplitude, freq, phase=0.0):
    # math.cos rather than numpy keeps the printed digits the same on every
    # host, because numpy may pick a vectorised cosine that differs in the last bit.
    return lambda t: amplitude * math.cos(2 * math.pi * freq * t + phase)


def signal(dc, *parts):
    return lambda t: dc + sum(part(t) for part in parts)


def table(start, step, count, columns):
    """Text laid out as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    lines = ["".join(f" {name:<14}" for name in names)]
    for k in range(count + 1):
        t = start + k * step
        values = [t, *(wave(t) for wave in columns.values())]
        lines.append("".join(f"{value: .7e} " for value in values))
    return "\n".join(lines) + "\n"


def pair(dc, amplitude_p, amplitude_n, freq, phase, *common):
    """Plus and minus pins of a differential tone, with parts common to both."""
    plus = signal(dc, tone(amplitude_p, freq, phase), *common)
    minus = signal(dc, tone(-amplitude_n, freq, phase), *common)
    return plus, minus


# CONVERSION GAIN
def gain_case(f_rf, if_p, if_n):
    """RF tone against its IF over 150 ns to 250 ns, with LO leakage and IF harmonics fitted around."""
    f_if = abs(f_rf - F_LO)
    rfp, rfn = pair(0.9, RF_AMPLITUDE / 2, RF_AMPLITUDE / 2, f_rf, 0.4, tone(3e-3, F_LO, 1.1))
    ifp, ifn = pair(0.9, if_p, if_n, f_if, -0.7, tone(2e-3, F_LO, 0.2), tone(4e-4, 2 * f_if))
    return table(150e-9, 125e-12, 800, {"v(rfp)": rfp, "v(rfn)": rfn, "v(ifp)": ifp, "v(ifn)": ifn})


# BENCH FILES
def chain_case():
    if_amplitude = RF_AMPLITUDE * 10 ** (GAIN_DB / 20)
    rfp, rfn = pair(0.9, RF_AMPLITUDE / 2, RF_AMPLITUDE / 2, F_RF, 0.4, tone(3e-3, F_LO, 1.1))
    ifp, ifn = pair(0.8958, 0.6 * if_amplitude, 0.4 * if_amplitude, F_IF, -0.7,
                    tone(2e-3, F_LO, 0.2), tone(4e-4, 2 * F_IF))
    source_p = signal(0.42, tone(0.03, F_IF))
    source_n = signal(0.41, tone(-0.03, F_IF))
    columns = {
        "v(rfp)": rfp,
        "v(rfn)": rfn,
        "v(ifp)": ifp,
        "v(ifn)": ifn,
        "v(vcm)": signal(0.9, tone(5e-4, F_IF, 0.3)),
        "i(vdd)": signal(-9.5e-3, tone(8e-4, F_LO), tone(2e-4, 2 * F_IF)),
        "i(vddlo)": signal(-2.3e-3, tone(1.5e-3, F_LO, 0.5)),
        "v(xdut.xrf.xopen.xcore.xp)": signal(0.25, source_p, tone(0.1, F_IF)),
        "v(xdut.xrf.xopen.xcore.xn)": signal(0.27, source_n, tone(-0.1, F_IF)),
        "v(xdut.xrf.xopen.sp)": source_p,
        "v(xdut.xrf.xopen.sn)": source_n,
    }
    return table(150e-9, 125e-12, 800, columns)


def ifbw_case():
    rfp_10, rfn_10 = pair(0.0, 0.01, 0.01, F_RF, 0.4)
    rfp_150, rfn_150 = pair(0.0, 0.005, 0.005, F_RF_HIGH, 1.9)
    amplitude_10 = 0.02 * 10 ** (GAIN_DB / 20) / 2
    amplitude_150 = 0.01 * 10 ** (GAIN_HIGH_DB / 20) / 2
    ifp_10, ifn_10 = pair(0.0, amplitude_10, amplitude_10, F_IF, -0.7)
    ifp_150, ifn_150 = pair(0.0, amplitude_150, amplitude_150, F_IF_HIGH, 2.3)
    leak = (tone(2e-3, F_LO, 0.2), tone(3e-4, F_RF_HIGH - F_RF))
    columns = {
        "v(rfp)": signal(0.9, rfp_10, rfp_150, tone(3e-3, F_LO, 1.1)),
        "v(rfn)": signal(0.9, rfn_10, rfn_150, tone(3e-3, F_LO, 1.1)),
        "v(ifp)": signal(0.9, ifp_10, ifp_150, *leak),
        "v(ifn)": signal(0.9, ifn_10, ifn_150, *leak),
    }
    return table(150e-9, 125e-12, 800, columns)


def iso_case():
    lop, lon = pair(0.9, 0.3, 0.3, F_LO, 0.0, tone(0.02, 2 * F_LO))
    columns = {
        "v(lop)": lop,
        "v(lon)": lon,
        "v(ifp)": signal(0.9, tone(1.6e-3, F_LO, 0.3), tone(3e-4, 2 * F_LO)),
        "v(ifn)": signal(0.9, tone(1.0e-3, F_LO, 0.3), tone(3e-4, 2 * F_LO)),
    }
    return table(40e-9, 25e-12, 800, columns)


def coreiso_case():
    glp = signal(1.4, tone(0.26, F_LO), tone(0.05, 3 * F_LO), tone(0.02, 2 * F_LO))
    gln = signal(1.4, tone(-0.24, F_LO), tone(-0.05, 3 * F_LO), tone(0.02, 2 * F_LO))
    columns = {
        "v(glp)": glp,
        "v(gln)": gln,
        "v(ifp)": signal(0.8965, tone(3.2e-3, F_LO, 0.3), tone(4e-3, 2 * F_LO)),
        "v(ifn)": signal(0.8965, tone(-1.8e-3, F_LO, 0.3), tone(4e-3, 2 * F_LO)),
        "v(vcm)": signal(0.9),
    }
    return table(40e-9, 25e-12, 800, columns)


# QUADRATURE
F_LO_IQ = 4.8e9             # at the LO pins, twice the switching frequency
F_RF_BALANCE = 2.45e9


def iq_pins(dc, amplitude, freq, phase, *common):
    """ifp and ifn of one channel, split evenly."""
    return pair(dc, amplitude / 2, amplitude / 2, freq, phase, *common)


def iq_if(gain_i_db, gain_q_db, q_lead_deg, f_if, cm_i=0.9, cm_q=0.9):
    """I and Q pins for a 20 mV differential RF, with 4.8 GHz ripple common to each pair."""
    phase_i = -0.7
    phase_q = phase_i + math.radians(q_lead_deg)
    ripple = tone(0.03, F_LO_IQ, 0.4)
    ifp_i, ifn_i = iq_pins(cm_i, RF_AMPLITUDE * 10 ** (gain_i_db / 20), f_if, phase_i,
                           ripple, tone(2e-3, F_LO, 0.2))
    ifp_q, ifn_q = iq_pins(cm_q, RF_AMPLITUDE * 10 ** (gain_q_db / 20), f_if, phase_q,
                           ripple, tone(2e-3, F_LO, 1.2))
    return {"v(ifp_i)": ifp_i, "v(ifn_i)": ifn_i, "v(ifp_q)": ifp_q, "v(ifn_q)": ifn_q}


def iq_rf(f_rf):
    return pair(0.9, RF_AMPLITUDE / 2, RF_AMPLITUDE / 2, f_rf, 0.4, tone(3e-3, F_LO_IQ, 1.1))


def iq_balance_case(gain_i_db, gain_q_db, q_lead_deg, f_rf=F_RF_BALANCE):
    """RF against I and Q over 60 ns to 80 ns, the balance bench's window."""
    rfp, rfn = iq_rf(f_rf)
    columns = {"v(rfp)": rfp, "v(rfn)": rfn, **iq_if(gain_i_db, gain_q_db, q_lead_deg, abs(f_rf - F_LO))}
    return table(60e-9, 125e-12, 160, columns)


def iq_chain_case(gain_i_db, gain_q_db, q_lead_deg, cm_i, cm_q):
    rfp, rfn = iq_rf(F_RF)
    source_p = signal(0.42, tone(0.03, F_IF))
    source_n = signal(0.41, tone(-0.03, F_IF))
    columns = {
        "v(rfp)": rfp,
        "v(rfn)": rfn,
        **iq_if(gain_i_db, gain_q_db, q_lead_deg, F_IF, cm_i, cm_q),
        "v(vcm)": signal(0.9, tone(5e-4, F_IF, 0.3)),
        "i(vdd)": signal(-9.0e-3, tone(8e-4, F_LO), tone(2e-4, 2 * F_IF)),
        "i(vddlo)": signal(-5.5e-3, tone(1.5e-3, F_LO_IQ, 0.5)),
        "v(xdut.xrf.xopen.xcore.xp)": signal(0.32, source_p, tone(0.1, F_IF)),
        "v(xdut.xrf.xopen.xcore.xn)": signal(0.30, source_n, tone(-0.1, F_IF)),
        "v(xdut.xrf.xopen.sp)": source_p,
        "v(xdut.xrf.xopen.sn)": source_n,
    }
    return table(150e-9, 125e-12, 800, columns)


def iq_ifbw_case(gain_high_i_db, gain_high_q_db):
    """10 MHz at 11.3 dB on both channels, 150 MHz at the given gains."""
    rfp_10, rfn_10 = pair(0.0, 0.01, 0.01, F_RF, 0.4)
    rfp_150, rfn_150 = pair(0.0, 0.005, 0.005, F_RF_HIGH, 1.9)
    low = iq_if(GAIN_DB, GAIN_DB, 90.0, F_IF, 0.0, 0.0)
    high_i = 0.01 * 10 ** (gain_high_i_db / 20) / 2
    high_q = 0.01 * 10 ** (gain_high_q_db / 20) / 2
    columns = {
        "v(rfp)": signal(0.9, rfp_10, rfp_150, tone(3e-3, F_LO_IQ, 1.1)),
        "v(rfn)": signal(0.9, rfn_10, rfn_150, tone(3e-3, F_LO_IQ, 1.1)),
        "v(ifp_i)": signal(0.9, low["v(ifp_i)"], tone(high_i, F_IF_HIGH, 2.3)),
        "v(ifn_i)": signal(0.9, low["v(ifn_i)"], tone(-high_i, F_IF_HIGH, 2.3)),
        "v(ifp_q)": signal(0.9, low["v(ifp_q)"], tone(high_q, F_IF_HIGH, 0.7)),
        "v(ifn_q)": signal(0.9, low["v(ifn_q)"], tone(-high_q, F_IF_HIGH, 0.7)),
    }
    return table(150e-9, 125e-12, 800, columns)


def iq_iso_case(leak_i, leak_q):
    """LO 0.6 V peak differential at 4.8 GHz; leak_* maps 2.4 and 4.8 GHz to the differential leak."""
    lo2p, lo2n = pair(0.9, 0.3, 0.3, F_LO_IQ, 0.0, tone(0.02, 2 * F_LO_IQ))
    columns = {"v(lo2p)": lo2p, "v(lo2n)": lo2n}
    for channel, leak in (("i", leak_i), ("q", leak_q)):
        plus = [tone(leak[freq] / 2, freq, 0.3) for freq in leak]
        minus = [tone(-leak[freq] / 2, freq, 0.3) for freq in leak]
        ripple = tone(0.03, F_LO_IQ, 1.0)
        columns[f"v(ifp_{channel})"] = signal(0.9, ripple, *plus)
        columns[f"v(ifn_{channel})"] = signal(0.9, ripple, *minus)
    return table(40e-9, 25e-12, 800, columns)


def quadrature_cases():
    chain = iq_chain_case(12.0, 11.5, 92.0, 0.9042, 0.8975)
    balance = iq_balance_case(12.0, 11.5, 92.0)
    return {
        "iq_chain.txt": chain,
        "iq_chain_i_low.txt": iq_chain_case(11.5, 12.0, 88.0, 0.9010, 0.8930),
        "iq_balance.txt": balance,
        "iq_balance_i_low.txt": iq_balance_case(11.5, 12.0, 88.0),
        "iq_balance_double.txt": iq_balance_case(12.0, 12.0 - 20 * math.log10(2), 90.0),
        "iq_balance_swapped.txt": iq_balance_case(12.0, 12.0, -90.0),
        "iq_balance_lower.txt": iq_balance_case(12.0, 12.0, -90.0, f_rf=2.35e9),
        "iq_ifbw.txt": iq_ifbw_case(9.1, 8.8),
        "iq_ifbw_i_low.txt": iq_ifbw_case(8.8, 9.1),
        "iq_iso.txt": iq_iso_case({F_LO: 6e-4, F_LO_IQ: 2e-4}, {F_LO: 3e-4, F_LO_IQ: 1.2e-3}),
        "iq_iso_i.txt": iq_iso_case({F_LO: 1.2e-3, F_LO_IQ: 2e-4}, {F_LO: 3e-4, F_LO_IQ: 6e-4}),
        "iq_chain_garbled.txt": replace_field(chain, 400, 4, "9.1x2e-01"),
        "iq_balance_truncated.txt": cut_mid_row(balance, 120),
    }


# BROKEN FILES
def replace_field(text, line, field, new):
    lines = text.split("\n")
    span = list(re.finditer(r"\S+", lines[line]))[field].span()
    lines[line] = lines[line][:span[0]] + new + lines[line][span[1]:]
    return "\n".join(lines)


def cut_mid_row(text, line):
    start = sum(len(row) + 1 for row in text.split("\n")[:line])
    return text[:start + 20]


def broken_cases(tiny, chain, coreiso):
    lines = tiny.split("\n")
    swapped = lines[:4] + [lines[5], lines[4]] + lines[6:]
    return {
        "bad_no_header.txt": "\n".join(lines[1:]),
        "bad_no_time.txt": tiny.replace(" time     ", " frequency", 1),
        "bad_fields.txt": "\n".join(lines[:5] + [lines[5].rsplit(None, 1)[0] + " "] + lines[6:]),
        "bad_number.txt": replace_field(tiny, 5, 1, "9.00x0000e-01"),
        "bad_nan.txt": replace_field(tiny, 5, 2, "nan"),
        "bad_time_order.txt": "\n".join(swapped),
        "bad_few_rows.txt": "\n".join(lines[:3]) + "\n",
        "bad_mid_row.txt": cut_mid_row(tiny, 8),
        "chain_truncated.txt": cut_mid_row(chain, 500),
        "chain_garbled.txt": replace_field(chain, 300, 6, "-9.4+99>0e-03"),
        "coreiso_garbled.txt": replace_field(coreiso, 700, 3, "8.9o12345e-01"),
    }


def build():
    tiny = table(1e-9, 1e-9, 9, {
        "v(ifp)": signal(0.9, tone(0.1, 50e6)),
        "v(ifn)": signal(0.9, tone(-0.1, 50e6)),
    })
    chain = chain_case()
    coreiso = coreiso_case()
    upper_if = RF_AMPLITUDE * 10 ** (GAIN_DB / 20) / 2
    lower_if = upper_if
    cases = {
        "tiny.txt": tiny,
        "cg_upper.txt": gain_case(F_RF, upper_if, upper_if),
        "cg_lower.txt": gain_case(F_RF_LOWER, lower_if, lower_if),
        "if_split_p.txt": gain_case(F_RF, 0.06, 0.02),
        "if_split_n.txt": gain_case(F_RF, 0.02, 0.06),
        "chain.txt": chain,
        "ifbw.txt": ifbw_case(),
        "iso.txt": iso_case(),
        "coreiso.txt": coreiso,
    }
    cases.update(broken_cases(tiny, chain, coreiso))
    cases.update(quadrature_cases())
    return cases


def main():
    for name, text in build().items():
        (HERE / name).write_text(text, encoding="ascii")


if __name__ == "__main__":
    main()
