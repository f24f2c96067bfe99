"""Loop equations of the charge-pump PLL with a switched-capacitor zero resistor.

This first part holds the design point and the pump-current rule that the `lock` bench uses as
its stand-in for the trim logic; the sampled-loop transfer functions, step responses and the
trim's count quantisation come with the model bench (architecture.md, "Model and budgets").
Symbols follow architecture.md, "Design point".
"""
import math

F_REF = 25e6            # reference, Hz
T = 1.0 / F_REF         # reference period, s
C1 = 20e-12             # series capacitor on VC1
C2 = 1.0e-12            # shunt capacitor on VCTRL, parasitics included
CSC = 1.0e-12           # switched capacitor: Req = T / Csc
T_D = 4.76e-9           # REF rise -> REF_D rise inside noc (R1); bench `noc` at tt
T_PH1 = 3.13e-9         # REF fall -> phi1 fully on (the noc's delay and gap); bench `noc` at tt
FC = 800e3              # target open-loop unity-gain frequency, Hz
I_UNIT = 0.25e-6        # pump DAC unit, A
CODE_MIN, CODE_MAX = 16, 127
VC_LO, VC_MID, VC_HI = 0.55, 0.85, 1.15


def alpha():
    """Share of the period that the pump's charge waits on C2 alone before phi1 shares it:
    from the pulse at REF_D until phi1 connects Csc, alpha = (T/2 - t_d + t_phi1)/T."""
    return (T / 2 - T_D + T_PH1) / T


def r_eff():
    """Effective zero resistor: Reff = T/Csc + alpha*T/C2."""
    return T / CSC + alpha() * T / C2


def icp_for(n, kvco_hz_per_v, fc=FC):
    """Pump current for unity gain at fc:
    fc = Icp*|Kvco|*Reff*C1 / (2*pi*N*(C1+C2))  =>  Icp = 2*pi*N*fc*(C1+C2) / (|Kvco|*Reff*C1)."""
    return 2 * math.pi * n * fc * (C1 + C2) / (abs(kvco_hz_per_v) * r_eff() * C1)


def icp_code(n, kvco_hz_per_v, fc=FC):
    """The DAC code nearest icp_for(), saturated to the codes the trim may give."""
    code = round(icp_for(n, kvco_hz_per_v, fc) / I_UNIT)
    return max(CODE_MIN, min(CODE_MAX, code))


def fc_of(code, n, kvco_hz_per_v):
    """Unity-gain frequency that a code gives (continuous-time approximation)."""
    icp = code * I_UNIT
    return icp * abs(kvco_hz_per_v) * r_eff() * C1 / (2 * math.pi * n * (C1 + C2))
