use std::f64::consts::PI;

use serde::Serialize;

// equations of chapter 2 of the thesis, in rad/s, ohms, farads and siemens

// eq 2.13, by its derivation: the diode M3 alone
pub fn r1(gm3: f64) -> f64 {
    1.0 / gm3
}

// eq 2.23
pub fn first_pole(r1: f64, c1: f64, cf: f64, gm: f64, r2: f64, c2: f64) -> f64 {
    1.0 / (c1 * r1 + c2 * r2 + cf * (gm * r1 * r2 + r1 + r2))
}

// eq 2.24
pub fn second_pole(r1: f64, c1: f64, cf: f64, gm: f64, r2: f64, c2: f64) -> f64 {
    (c1 * r1 + c2 * r2 + cf * (gm * r1 * r2 + r1 + r2)) / ((c1 * c2 + cf * (c1 + c2)) * r1 * r2)
}

// eq 2.30
pub fn compensated_first_pole(cf: f64, gm: f64, r1: f64, r2: f64) -> f64 {
    1.0 / (cf * gm * r1 * r2)
}

// eq 2.31
pub fn compensated_second_pole(gm: f64, cf: f64, c1: f64, c2: f64) -> f64 {
    gm * cf / (c1 * c2 + cf * (c1 + c2))
}

// eq 2.28
pub fn output_first_pole(c3: f64, r2: f64, cl: f64, rl: f64, cgdn: f64, gmn: f64) -> f64 {
    1.0 / (c3 * r2 + cl * rl + cgdn * (gmn * r2 * rl + r2 + rl))
}

// eq 2.29
pub fn output_second_pole(c3: f64, r2: f64, cl: f64, rl: f64, cgdn: f64, gmn: f64) -> f64 {
    (c3 * r2 + cl * rl + cgdn * (gmn * r2 * rl + r2 + rl))
        / ((c3 * cl + cgdn * (c3 + cl)) * r2 * rl)
}

// eq 2.33: positive in the left half plane, where R_C is above 1/gm
pub fn lead_zero(cc: f64, gm: f64, rc: f64) -> f64 {
    -1.0 / (cc * (1.0 / gm - rc))
}

// eq 2.34: the zero cancels the compensated second pole
pub fn lead_resistor(gm: f64, c1: f64, c2: f64, cc: f64) -> f64 {
    (1.0 / gm) * (1.0 + (c1 + c2) / cc)
}

// eq 2.36, solved for the current of M12
pub fn m12_current(i_in: f64, n: f64) -> f64 {
    i_in * n
}

// eq 2.37
pub fn mb1_width(w_m12: f64, n: f64) -> f64 {
    w_m12 / n
}

// eq 2.38
pub fn mb2_width(w_mb1: f64, i_m5: f64, i_m12: f64) -> f64 {
    w_mb1 * i_m5 / i_m12
}

// eq 2.39
pub fn mb4_width(w_m5: f64, n: f64) -> f64 {
    w_m5 / n
}

pub fn hz(omega: f64) -> f64 {
    omega / (2.0 * PI)
}

// the elements of figure 2.10 and 2.11 for one amplifier, with its poles in Hz
#[derive(Debug, Clone, Copy, Serialize)]
pub struct AmplifierPoles {
    pub r1_ohm: f64,
    pub c1_f: f64,
    pub cf_f: f64,
    pub gm_s: f64,
    pub r2_ohm: f64,
    pub c2_f: f64,
    pub c3_f: f64,
    pub p1_hz: f64,
    pub p2_hz: f64,
    pub compensated_p1_hz: f64,
    pub compensated_p2_hz: f64,
    pub output_p1_hz: f64,
    pub output_p2_hz: f64,
    pub zero_hz: f64,
    pub rc_234_ohm: f64,
    pub rc_ohm: f64,
    pub cc_f: f64,
    pub gm_in_s: f64,
    pub gm_output_s: f64,
    pub output_factor: f64,
}

pub struct Elements {
    pub gm3: f64,
    pub c1: f64,
    pub cgd4: f64,
    pub gm4: f64,
    pub r2: f64,
    pub c2: f64,
    pub cgsn: f64,
    pub cgdn: f64,
    pub gmn: f64,
    pub rl: f64,
    pub cl: f64,
    pub cc: f64,
    pub rc: f64,
    pub gm_in: f64,
}

// C_C and R_C sit across the output device, so the compensated poles of eq 2.30 and 2.31 are
// those of the output stage, with the load conductance beside gm of the output device
pub fn poles(e: &Elements) -> AmplifierPoles {
    let r1 = r1(e.gm3);
    let c3 = e.c2 + e.cgsn;
    let compensated_cf = e.cgdn + e.cc;
    let gm_out = e.gmn + 1.0 / e.rl;
    AmplifierPoles {
        r1_ohm: r1,
        c1_f: e.c1,
        cf_f: e.cgd4,
        gm_s: e.gm4,
        r2_ohm: e.r2,
        c2_f: e.c2,
        c3_f: c3,
        p1_hz: hz(first_pole(r1, e.c1, e.cgd4, e.gm4, e.r2, e.c2)),
        p2_hz: hz(second_pole(r1, e.c1, e.cgd4, e.gm4, e.r2, e.c2)),
        compensated_p1_hz: hz(compensated_first_pole(compensated_cf, e.gmn, e.r2, e.rl)),
        compensated_p2_hz: hz(compensated_second_pole(gm_out, compensated_cf, c3, e.cl)),
        output_p1_hz: hz(output_first_pole(c3, e.r2, e.cl, e.rl, e.cgdn, e.gmn)),
        output_p2_hz: hz(output_second_pole(c3, e.r2, e.cl, e.rl, e.cgdn, e.gmn)),
        zero_hz: hz(lead_zero(e.cc, e.gmn, e.rc)),
        rc_234_ohm: loaded_lead_resistor(e.gmn, gm_out, c3, e.cl, e.cc),
        rc_ohm: e.rc,
        cc_f: e.cc,
        gm_in_s: e.gm_in,
        gm_output_s: e.gmn,
        output_factor: output_factor(e.gmn, e.rl),
    }
}

// share of the amplifier output that reaches vout through C_C, gm R_L / (1 + gm R_L): the loop
// gain above its first pole is gm_in / (s C_C) times this factor
pub fn output_factor(gm: f64, rl: f64) -> f64 {
    gm * rl / (1.0 + gm * rl)
}

// eq 2.34 for an output node that the load also holds: the zero, 1 / (C_C (R_C - 1/gm)), falls on
// the compensated second pole with gm_out = gm + 1/R_L in place of gm
pub fn loaded_lead_resistor(gm: f64, gm_out: f64, c1: f64, c2: f64, cc: f64) -> f64 {
    lead_resistor(gm_out, c1, c2, cc) + 1.0 / gm - 1.0 / gm_out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::network::{Network, GROUND};

    fn near(value: f64, hand: f64, tolerance: f64) -> bool {
        ((value - hand) / hand).abs() <= tolerance
    }

    #[test]
    fn lead_resistor_by_hand() {
        // (1 / 2 mS) * (1 + (0.6 pF + 0.4 pF) / 1 pF) = 500 ohm * 2 = 1000 ohm
        assert!(near(
            lead_resistor(2e-3, 0.6e-12, 0.4e-12, 1e-12),
            1000.0,
            0.01
        ));
    }

    #[test]
    fn loaded_lead_resistor_by_hand() {
        // gm 10 mS with 20 mS of load: 100 ohm + (0.4 pF + 15 pF) / (30 mS * 0.4 pF) = 1383.3 ohm
        let rc = loaded_lead_resistor(10e-3, 30e-3, 0.4e-12, 15e-12, 0.4e-12);
        assert!(near(rc, 1383.33, 0.001), "{rc}");
        // with no load it is eq 2.34
        assert!(near(
            loaded_lead_resistor(2e-3, 2e-3, 0.6e-12, 0.4e-12, 1e-12),
            1000.0,
            1e-9
        ));
    }

    #[test]
    fn output_factor_by_hand() {
        // 10 mS into 50 ohm: 0.5 / 1.5
        assert!(near(output_factor(10e-3, 50.0), 1.0 / 3.0, 1e-9));
        assert!(near(output_factor(30e-3, 50.0), 0.6, 1e-9));
    }

    #[test]
    fn lead_zero_side_by_hand() {
        // R_C of 1000 ohm above 1/gm of 500 ohm with 1 pF: 1 / (1 pF * 500 ohm) = 2e9 rad/s, left half plane
        assert!(near(lead_zero(1e-12, 2e-3, 1000.0), 2e9, 0.01));
        assert!(lead_zero(1e-12, 2e-3, 200.0) < 0.0);
    }

    #[test]
    fn amplifier_poles_by_hand() {
        // R1 1 kohm, C1 1 pF, Cf 1 pF, gm 2 mS, R2 20 kohm, C2 0.5 pF:
        // 1 ns + 10 ns + 1 pF * (40 kohm + 1 kohm + 20 kohm) = 72 ns, so 13.89 Mrad/s (2.21 MHz)
        let first = first_pole(1e3, 1e-12, 1e-12, 2e-3, 20e3, 0.5e-12);
        assert!(near(first, 1.0 / 72e-9, 0.005));
        // 72 ns / ((0.5 + 1.5) pF^2 * 20 Mohm^2) = 1.8 Grad/s
        let second = second_pole(1e3, 1e-12, 1e-12, 2e-3, 20e3, 0.5e-12);
        assert!(near(second, 1.8e9, 0.005));
    }

    #[test]
    fn output_pole_by_hand() {
        // C3 0.5 pF, R2 10 kohm, CL 15 pF, RL 50 ohm, Cgdn 50 fF, gmn 10 mS:
        // 5 ns + 0.75 ns + 50 fF * (5 kohm + 10 kohm + 50 ohm) = 6.5025 ns, so 153.8 Mrad/s
        let pole = output_first_pole(0.5e-12, 10e3, 15e-12, 50.0, 50e-15, 10e-3);
        assert!(near(pole, 1.0 / 6.5025e-9, 0.005));
    }

    #[test]
    fn bias_widths_by_hand() {
        // N = 50 with the thesis sizes: 7.5 uA in, M12 200 um, M5 2400 um, 200 uA in M5 and 375 uA in M12
        assert!(near(m12_current(7.5, 50.0), 375.0, 1e-9));
        assert!(near(mb1_width(200.0, 50.0), 4.0, 1e-9));
        assert!(near(mb2_width(4.0, 200.0, 375.0), 2.1333, 1e-4));
        assert!(near(mb4_width(2400.0, 50.0), 48.0, 1e-9));
    }

    // the circuit of figure 2.10 solved node by node: its -3 dB point lies on eq 2.23
    #[test]
    fn first_pole_against_nodal_solution() {
        let (r1, c1, cf, gm, r2, c2) = (1e3, 1e-12, 1e-12, 2e-3, 20e3, 0.5e-12);
        let mut net = Network::new();
        let input = net.node("in");
        let one = net.node("n1");
        let two = net.node("n2");
        net.drive(input);
        net.vccs(GROUND, one, input, GROUND, 1e-3);
        net.conductance(one, GROUND, 1.0 / r1);
        net.capacitance(one, GROUND, c1);
        net.capacitance(one, two, cf);
        net.vccs(two, GROUND, one, GROUND, gm);
        net.conductance(two, GROUND, 1.0 / r2);
        net.capacitance(two, GROUND, c2);
        let dc = net.solve(0.0).unwrap().at(two).norm();
        let corner = hz(first_pole(r1, c1, cf, gm, r2, c2));
        let at_corner = net.solve(corner).unwrap().at(two).norm();
        assert!(
            near(at_corner / dc, std::f64::consts::FRAC_1_SQRT_2, 0.02),
            "{}",
            at_corner / dc
        );
    }
}
