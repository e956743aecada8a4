use std::f64::consts::PI;
use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

use serde::Serialize;
use thiserror::Error;

// pivots below this share of their column's largest entry are singular
const PIVOT_FLOOR: f64 = 1e-12;

// phase fall that marks p2, in degrees
const P2_FALL_DEG: f64 = 135.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };
    pub const ONE: Complex = Complex { re: 1.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn from_real(x: f64) -> Complex {
        Complex { re: x, im: 0.0 }
    }

    pub fn norm(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }

    pub fn conj(self) -> Complex {
        Complex::new(self.re, -self.im)
    }

    pub fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, scale: f64) -> Complex {
        Complex::new(self.re * scale, self.im * scale)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let size = other.re * other.re + other.im * other.im;
        let top = self * other.conj();
        Complex::new(top.re / size, top.im / size)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl AddAssign for Complex {
    fn add_assign(&mut self, other: Complex) {
        *self = *self + other;
    }
}

impl SubAssign for Complex {
    fn sub_assign(&mut self, other: Complex) {
        *self = *self - other;
    }
}

#[derive(Debug, Error)]
pub enum NetworkError {
    #[error("{kind} between nodes {a} and {b} is {value}, which is negative or not finite")]
    BadValue {
        kind: &'static str,
        a: String,
        b: String,
        value: f64,
    },
    #[error("node index {0} does not belong to this network")]
    UnknownNode(usize),
    #[error("no node is driven")]
    NoDrive,
    #[error("nodes {0} and {1} are both driven, only one test source is allowed")]
    ManyDrives(String, String),
    #[error("ground cannot be driven")]
    DrivenGround,
    #[error("frequency {0} Hz is negative or not finite")]
    BadFrequency(f64),
    #[error("network is singular at node {node} (floating or without a path to ground)")]
    Singular { node: String },
    #[error("sweep: {freqs} frequencies against {gains} gains")]
    LengthMismatch { freqs: usize, gains: usize },
    #[error("sweep: {0} points, at least two are needed")]
    TooFewPoints(usize),
    #[error("sweep: {what} at point {index} is not finite")]
    NonFinite { what: &'static str, index: usize },
    #[error("sweep: frequency {freq_hz} Hz at point {index} is not positive")]
    NonPositiveFrequency { index: usize, freq_hz: f64 },
    #[error("sweep: frequency {freq_hz} Hz at point {index} is not above the one before")]
    FrequencyOrder { index: usize, freq_hz: f64 },
    #[error("sweep: gain at point {index} is zero, its phase is undefined")]
    ZeroGain { index: usize },
    #[error("dc gain: phase at {freq_hz} Hz is {phase_deg:.1} deg, the loop has the wrong sense")]
    WrongSense { freq_hz: f64, phase_deg: f64 },
    #[error("dc gain: {gain_db:.2} dB at {freq_hz} Hz is not above 0 dB")]
    LowGain { freq_hz: f64, gain_db: f64 },
    #[error("ugf: loop gain does not fall to 0 dB by {stop_hz} Hz")]
    NoCrossing { stop_hz: f64 },
    #[error("p2: phase does not fall 135 deg by {stop_hz} Hz")]
    NoPhaseFall { stop_hz: f64 },
    #[error("f3db: gain does not fall 3 dB below its value at {start_hz} Hz by {stop_hz} Hz")]
    NoBandwidth { start_hz: f64, stop_hz: f64 },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Node(usize);

pub const GROUND: Node = Node(0);

#[derive(Clone, Copy, Debug)]
enum Element {
    Conductance {
        a: Node,
        b: Node,
        siemens: f64,
    },
    Capacitance {
        a: Node,
        b: Node,
        farads: f64,
    },
    Transconductance {
        from: Node,
        to: Node,
        control_p: Node,
        control_n: Node,
        siemens: f64,
    },
}

impl Element {
    fn kind(&self) -> &'static str {
        match self {
            Element::Conductance { .. } => "conductance",
            Element::Capacitance { .. } => "capacitance",
            Element::Transconductance { .. } => "transconductance",
        }
    }

    fn value(&self) -> f64 {
        match *self {
            Element::Conductance { siemens, .. } => siemens,
            Element::Capacitance { farads, .. } => farads,
            Element::Transconductance { siemens, .. } => siemens,
        }
    }

    // the two nodes and the admittance of a conductance or capacitance
    fn branch(&self, omega: f64) -> Option<(Node, Node, Complex)> {
        match *self {
            Element::Conductance { a, b, siemens } => Some((a, b, Complex::from_real(siemens))),
            Element::Capacitance { a, b, farads } => Some((a, b, Complex::new(0.0, omega * farads))),
            Element::Transconductance { .. } => None,
        }
    }

    fn nodes(&self) -> [Node; 4] {
        match *self {
            Element::Conductance { a, b, .. } | Element::Capacitance { a, b, .. } => [a, b, a, b],
            Element::Transconductance {
                from,
                to,
                control_p,
                control_n,
                ..
            } => [from, to, control_p, control_n],
        }
    }
}

/// Small-signal AC network for nodal analysis.
///
/// Node names must be unique, and `node` panics on a repeated name. Element
/// values and nodes are checked by `solve`, which refuses a negative or
/// non-finite value and a node index that this network never issued.
#[derive(Clone, Debug)]
pub struct Network {
    names: Vec<String>,
    elements: Vec<Element>,
    // unit sources: v(to) = v(from) + 1, with the source's current inside the pair
    sources: Vec<(Node, Node)>,
}

impl Default for Network {
    fn default() -> Network {
        Network::new()
    }
}

impl Network {
    pub fn new() -> Network {
        Network {
            names: vec!["0".to_string()],
            elements: Vec::new(),
            sources: Vec::new(),
        }
    }

    pub fn node(&mut self, name: &str) -> Node {
        assert!(
            !self.names.iter().any(|known| known == name),
            "node name {name} is already in use"
        );
        self.names.push(name.to_string());
        Node(self.names.len() - 1)
    }

    pub fn name(&self, node: Node) -> &str {
        &self.names[node.0]
    }

    pub fn conductance(&mut self, a: Node, b: Node, siemens: f64) {
        self.elements.push(Element::Conductance { a, b, siemens });
    }

    pub fn capacitance(&mut self, a: Node, b: Node, farads: f64) {
        self.elements.push(Element::Capacitance { a, b, farads });
    }

    /// Current `siemens * (v(control_p) - v(control_n))` leaves `from`,
    /// passes through the source and enters `to`.
    pub fn vccs(&mut self, from: Node, to: Node, control_p: Node, control_n: Node, siemens: f64) {
        self.elements.push(Element::Transconductance {
            from,
            to,
            control_p,
            control_n,
            siemens,
        });
    }

    #[allow(clippy::too_many_arguments)]
    pub fn mos(
        &mut self,
        drain: Node,
        gate: Node,
        source: Node,
        bulk: Node,
        gm: f64,
        gmb: f64,
        gds: f64,
    ) {
        self.vccs(drain, source, gate, source, gm);
        self.vccs(drain, source, bulk, source, gmb);
        self.conductance(drain, source, gds);
    }

    /// Holds `node` at the unit test voltage.
    pub fn drive(&mut self, node: Node) {
        self.inject(GROUND, node);
    }

    /// A unit voltage source in series from `from` to `to`, so that
    /// v(to) = v(from) + 1; the loads on `to` draw their current from `from`.
    pub fn inject(&mut self, from: Node, to: Node) {
        if !self.sources.contains(&(from, to)) {
            self.sources.push((from, to));
        }
    }

    pub fn solve(&self, freq_hz: f64) -> Result<Solution, NetworkError> {
        self.solve_with(freq_hz, 1.0, None)
    }

    /// The test source at 0 V, and a unit current into `node` from ground.
    pub fn solve_current(&self, freq_hz: f64, node: Node) -> Result<Solution, NetworkError> {
        self.solve_with(freq_hz, 0.0, Some(node))
    }

    /// Current that leaves `node` through its elements, which is the current fed into it from
    /// outside (the test source or the injected current).
    pub fn current_out(&self, solution: &Solution, node: Node, freq_hz: f64) -> Complex {
        let omega = 2.0 * PI * freq_hz;
        let mut total = Complex::ZERO;
        for element in &self.elements {
            // each element's current from its first node to its second
            let (a, b, current) = match *element {
                Element::Transconductance { from, to, control_p, control_n, siemens } => {
                    (from, to, (solution.at(control_p) - solution.at(control_n)) * siemens)
                }
                Element::Conductance { .. } | Element::Capacitance { .. } => {
                    let (a, b, admittance) = element.branch(omega).expect("a two-terminal element");
                    (a, b, admittance * (solution.at(a) - solution.at(b)))
                }
            };
            if a == node {
                total += current;
            }
            if b == node {
                total -= current;
            }
        }
        total
    }

    fn solve_with(
        &self,
        freq_hz: f64,
        volts: f64,
        injected: Option<Node>,
    ) -> Result<Solution, NetworkError> {
        if !(freq_hz.is_finite() && freq_hz >= 0.0) {
            return Err(NetworkError::BadFrequency(freq_hz));
        }

        // checks
        let count = self.names.len();
        let (base, driven) = match self.sources.as_slice() {
            [] => return Err(NetworkError::NoDrive),
            [source] => *source,
            [first, second, ..] => {
                return Err(NetworkError::ManyDrives(
                    self.label(first.1),
                    self.label(second.1),
                ))
            }
        };
        if driven == GROUND || driven == base {
            return Err(NetworkError::DrivenGround);
        }
        if let Some(node) = [base, driven].iter().find(|node| node.0 >= count) {
            return Err(NetworkError::UnknownNode(node.0));
        }
        for element in &self.elements {
            if let Some(node) = element.nodes().iter().find(|node| node.0 >= count) {
                return Err(NetworkError::UnknownNode(node.0));
            }
            let value = element.value();
            if !(value.is_finite() && value >= 0.0) {
                let [a, b, ..] = element.nodes();
                return Err(NetworkError::BadValue {
                    kind: element.kind(),
                    a: self.label(a),
                    b: self.label(b),
                    value,
                });
            }
        }

        // unknowns
        let unknowns: Vec<usize> = (1..count).filter(|&index| index != driven.0).collect();
        let mut slot = vec![None; count];
        for (position, &index) in unknowns.iter().enumerate() {
            slot[index] = Some(position);
        }

        // stamps
        let size = unknowns.len();
        let mut matrix = vec![vec![Complex::ZERO; size]; size];
        let mut rhs = vec![Complex::ZERO; size];
        // the driven node's KCL joins the base node's, and its voltage is the base's plus 1
        let mut stamp = |row: Node, column: Node, admittance: Complex| {
            let row = if row == driven { base } else { row };
            let Some(row) = slot[row.0] else { return };
            let column = if column == driven {
                rhs[row] -= admittance * volts;
                base
            } else {
                column
            };
            if let Some(column) = slot[column.0] {
                matrix[row][column] += admittance;
            }
        };
        let omega = 2.0 * PI * freq_hz;
        for element in &self.elements {
            match *element {
                Element::Conductance { .. } | Element::Capacitance { .. } => {
                    let (a, b, admittance) = element.branch(omega).expect("a two-terminal element");
                    stamp(a, a, admittance);
                    stamp(a, b, -admittance);
                    stamp(b, b, admittance);
                    stamp(b, a, -admittance);
                }
                Element::Transconductance {
                    from,
                    to,
                    control_p,
                    control_n,
                    siemens,
                } => {
                    let gain = Complex::from_real(siemens);
                    stamp(from, control_p, gain);
                    stamp(from, control_n, -gain);
                    stamp(to, control_p, -gain);
                    stamp(to, control_n, gain);
                }
            }
        }

        if let Some(node) = injected {
            if node.0 >= count {
                return Err(NetworkError::UnknownNode(node.0));
            }
            let row = if node == driven { base } else { node };
            if let Some(row) = slot[row.0] {
                rhs[row] += Complex::ONE;
            }
        }

        let values = eliminate(matrix, rhs).map_err(|column| NetworkError::Singular {
            node: self.names[unknowns[column]].clone(),
        })?;

        let mut voltages = vec![Complex::ZERO; count];
        for (position, &index) in unknowns.iter().enumerate() {
            voltages[index] = values[position];
        }
        voltages[driven.0] = voltages[base.0] + Complex::from_real(volts);
        Ok(Solution { voltages })
    }

    fn label(&self, node: Node) -> String {
        match self.names.get(node.0) {
            Some(name) => name.clone(),
            None => format!("#{}", node.0),
        }
    }
}

// gaussian elimination with partial pivoting, Err holds the singular column
fn eliminate(mut matrix: Vec<Vec<Complex>>, mut rhs: Vec<Complex>) -> Result<Vec<Complex>, usize> {
    let size = rhs.len();
    let scale: Vec<f64> = (0..size)
        .map(|column| {
            matrix
                .iter()
                .map(|row| row[column].norm())
                .fold(0.0, f64::max)
        })
        .collect();

    for column in 0..size {
        let mut best = column;
        for row in column + 1..size {
            if matrix[row][column].norm() > matrix[best][column].norm() {
                best = row;
            }
        }
        let pivot = matrix[best][column].norm();
        if pivot.is_nan() || pivot <= PIVOT_FLOOR * scale[column] {
            return Err(column);
        }
        matrix.swap(column, best);
        rhs.swap(column, best);

        let (upper, lower) = matrix.split_at_mut(column + 1);
        let pivot_row = &upper[column];
        let pivot_rhs = rhs[column];
        for (offset, row) in lower.iter_mut().enumerate() {
            let factor = row[column] / pivot_row[column];
            if factor == Complex::ZERO {
                continue;
            }
            for index in column..size {
                row[index] -= factor * pivot_row[index];
            }
            rhs[column + 1 + offset] -= factor * pivot_rhs;
        }
    }

    // back substitution
    let mut values = vec![Complex::ZERO; size];
    for row in (0..size).rev() {
        let mut sum = rhs[row];
        for column in row + 1..size {
            sum -= matrix[row][column] * values[column];
        }
        values[row] = sum / matrix[row][row];
    }
    Ok(values)
}

#[derive(Clone, Debug)]
pub struct Solution {
    voltages: Vec<Complex>,
}

impl Solution {
    pub fn at(&self, node: Node) -> Complex {
        self.voltages[node.0]
    }
}

/// Log-spaced sweep from `start_hz` to `stop_hz`, both included, with at
/// least `per_decade` points a decade. Panics on a non-positive or reversed
/// range and on zero points a decade.
pub fn log_frequencies(start_hz: f64, stop_hz: f64, per_decade: usize) -> Vec<f64> {
    assert!(
        start_hz.is_finite() && stop_hz.is_finite() && start_hz > 0.0 && stop_hz >= start_hz,
        "sweep {start_hz} Hz to {stop_hz} Hz is not a positive, increasing range"
    );
    assert!(per_decade > 0, "sweep needs at least one point a decade");
    if stop_hz == start_hz {
        return vec![start_hz];
    }

    // round the step count up so that the spacing is never coarser than asked
    let decades = (stop_hz / start_hz).log10();
    let steps = ((decades * per_decade as f64) - 1e-9).ceil().max(1.0) as usize;
    let ratio = stop_hz / start_hz;
    let mut freqs: Vec<f64> = (0..steps)
        .map(|step| start_hz * ratio.powf(step as f64 / steps as f64))
        .collect();
    freqs.push(stop_hz);
    freqs
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct LoopFigures {
    pub dc_gain_db: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub p2_hz: f64,
}

/// Reads the loop figures of a negative-feedback return ratio `T(j 2 pi f)`.
///
/// The phase is unwrapped from the first point, so the sweep must be dense
/// enough that the phase moves less than 180 deg between neighbours.
pub fn loop_figures(freqs_hz: &[f64], loop_gain: &[Complex]) -> Result<LoopFigures, NetworkError> {
    check_sweep(freqs_hz, loop_gain)?;

    // unwrapped phase in degrees
    let mut phase_deg = Vec::with_capacity(loop_gain.len());
    let mut previous = loop_gain[0].arg();
    let mut unwrapped = previous;
    for gain in loop_gain {
        let raw = gain.arg();
        let step = raw - previous;
        unwrapped += step - 2.0 * PI * (step / (2.0 * PI)).round();
        previous = raw;
        phase_deg.push(unwrapped.to_degrees());
    }

    // dc gain
    let first_hz = freqs_hz[0];
    let dc_gain_db = 20.0 * loop_gain[0].norm().log10();
    if phase_deg[0].abs() > 90.0 {
        return Err(NetworkError::WrongSense {
            freq_hz: first_hz,
            phase_deg: phase_deg[0],
        });
    }
    if loop_gain[0].norm() <= 1.0 {
        return Err(NetworkError::LowGain {
            freq_hz: first_hz,
            gain_db: dc_gain_db,
        });
    }
    let stop_hz = freqs_hz[freqs_hz.len() - 1];

    // ugf and phase margin
    let crossing = (1..loop_gain.len())
        .find(|&index| loop_gain[index].norm() <= 1.0)
        .ok_or(NetworkError::NoCrossing { stop_hz })?;
    let above = loop_gain[crossing - 1].norm().ln();
    let below = loop_gain[crossing].norm().ln();
    let share = above / (above - below);
    let ugf_hz = log_between(freqs_hz[crossing - 1], freqs_hz[crossing], share);
    let pm_deg =
        180.0 + phase_deg[crossing - 1] + share * (phase_deg[crossing] - phase_deg[crossing - 1]);

    // p2
    let target_deg = phase_deg[0] - P2_FALL_DEG;
    let fall = (1..phase_deg.len())
        .find(|&index| phase_deg[index] <= target_deg)
        .ok_or(NetworkError::NoPhaseFall { stop_hz })?;
    let share = (phase_deg[fall - 1] - target_deg) / (phase_deg[fall - 1] - phase_deg[fall]);
    let p2_hz = log_between(freqs_hz[fall - 1], freqs_hz[fall], share);

    Ok(LoopFigures {
        dc_gain_db,
        ugf_hz,
        pm_deg,
        p2_hz,
    })
}

/// Reads the -3 dB frequency of a closed-loop gain as the ac testbench does:
/// the first falling crossing of 3 dB below the gain at the first point.
pub fn bandwidth_3db(freqs_hz: &[f64], gains: &[Complex]) -> Result<f64, NetworkError> {
    check_sweep(freqs_hz, gains)?;
    let gain_db: Vec<f64> = gains.iter().map(|g| 20.0 * g.norm().log10()).collect();
    let edge_db = gain_db[0] - 3.0;
    let fall = (1..gain_db.len())
        .find(|&index| gain_db[index] <= edge_db)
        .ok_or(NetworkError::NoBandwidth {
            start_hz: freqs_hz[0],
            stop_hz: freqs_hz[freqs_hz.len() - 1],
        })?;
    let share = (gain_db[fall - 1] - edge_db) / (gain_db[fall - 1] - gain_db[fall]);
    Ok(log_between(freqs_hz[fall - 1], freqs_hz[fall], share))
}

// frequencies positive and rising, one finite, non-zero gain each
fn check_sweep(freqs_hz: &[f64], gains: &[Complex]) -> Result<(), NetworkError> {
    if freqs_hz.len() != gains.len() {
        return Err(NetworkError::LengthMismatch {
            freqs: freqs_hz.len(),
            gains: gains.len(),
        });
    }
    if freqs_hz.len() < 2 {
        return Err(NetworkError::TooFewPoints(freqs_hz.len()));
    }
    for (index, (&freq_hz, &gain)) in freqs_hz.iter().zip(gains).enumerate() {
        if !freq_hz.is_finite() {
            return Err(NetworkError::NonFinite {
                what: "frequency",
                index,
            });
        }
        if !gain.is_finite() {
            return Err(NetworkError::NonFinite {
                what: "gain",
                index,
            });
        }
        if freq_hz <= 0.0 {
            return Err(NetworkError::NonPositiveFrequency { index, freq_hz });
        }
        if index > 0 && freq_hz <= freqs_hz[index - 1] {
            return Err(NetworkError::FrequencyOrder { index, freq_hz });
        }
        if gain == Complex::ZERO {
            return Err(NetworkError::ZeroGain { index });
        }
    }
    Ok(())
}

fn log_between(low_hz: f64, high_hz: f64, share: f64) -> f64 {
    low_hz * (high_hz / low_hz).powf(share)
}

#[cfg(test)]
mod tests {
    use std::f64::consts::FRAC_1_SQRT_2;

    use super::*;

    fn poles(freq_hz: f64, gain: f64, poles_hz: &[f64]) -> Complex {
        poles_hz
            .iter()
            .fold(Complex::from_real(gain), |value, pole| {
                value / Complex::new(1.0, freq_hz / pole)
            })
    }

    fn sweep(poles_hz: &[f64], gain: f64) -> (Vec<f64>, Vec<Complex>) {
        let freqs = log_frequencies(1.0, 1e11, 100);
        let gains = freqs
            .iter()
            .map(|&freq| poles(freq, gain, poles_hz))
            .collect();
        (freqs, gains)
    }

    #[test]
    fn rc_low_pass_at_its_corner() {
        let mut network = Network::new();
        let input = network.node("in");
        let output = network.node("out");
        network.conductance(input, output, 1e-3);
        network.capacitance(output, GROUND, 1e-9);
        network.drive(input);

        // corner 1 / (2 pi 1k 1n) = 159.155 kHz, 0.7071 at -45 deg
        let corner = 1.0 / (2.0 * PI * 1e3 * 1e-9);
        let solution = network.solve(corner).unwrap();
        let value = solution.at(output);
        assert!((value.norm() - FRAC_1_SQRT_2).abs() < 1e-6);
        assert!((value.arg().to_degrees() + 45.0).abs() < 1e-6);
        assert_eq!(solution.at(input), Complex::ONE);
        assert_eq!(solution.at(GROUND), Complex::ZERO);
    }

    #[test]
    fn common_source_gain() {
        let mut network = Network::new();
        let gate = network.node("gate");
        let drain = network.node("drain");
        network.mos(drain, gate, GROUND, GROUND, 1e-3, 2e-4, 10e-6);
        network.conductance(drain, GROUND, 1e-4);
        network.drive(gate);

        // -1m * (10k || 100k) = -1m * 9.091k = -9.091
        let value = network.solve(0.0).unwrap().at(drain);
        assert!((value.re + 9.0909).abs() < 1e-3);
        assert!(value.im.abs() < 1e-12);
    }

    #[test]
    fn source_follower_sees_body_effect() {
        let mut network = Network::new();
        let gate = network.node("gate");
        let source = network.node("source");
        network.mos(GROUND, gate, source, GROUND, 1e-3, 2e-4, 0.0);
        network.conductance(source, GROUND, 1e-4);
        network.drive(gate);

        // gm / (gm + gmb + 1/10k) = 1m / 1.3m = 0.7692
        let value = network.solve(0.0).unwrap().at(source);
        assert!((value.re - 0.7692).abs() < 1e-3);
    }

    #[test]
    fn floating_node_is_singular() {
        let mut network = Network::new();
        let input = network.node("in");
        let output = network.node("out");
        network.node("loose");
        network.conductance(input, output, 1e-3);
        network.conductance(output, GROUND, 1e-3);
        network.drive(input);
        let error = network.solve(1e3).unwrap_err();
        assert!(matches!(&error, NetworkError::Singular { node } if node == "loose"));
    }

    #[test]
    fn floating_pair_is_singular() {
        let mut network = Network::new();
        let input = network.node("in");
        let left = network.node("left");
        let right = network.node("right");
        network.conductance(input, GROUND, 1e-3);
        network.conductance(left, right, 1e-3);
        network.drive(input);
        assert!(matches!(
            network.solve(0.0),
            Err(NetworkError::Singular { .. })
        ));
    }

    #[test]
    fn drive_must_be_single() {
        let mut network = Network::new();
        let input = network.node("in");
        let other = network.node("other");
        network.conductance(input, other, 1e-3);
        network.conductance(other, GROUND, 1e-3);
        assert!(matches!(network.solve(0.0), Err(NetworkError::NoDrive)));

        network.drive(input);
        network.drive(other);
        assert!(matches!(
            network.solve(0.0),
            Err(NetworkError::ManyDrives(..))
        ));
    }

    #[test]
    fn bad_element_values_fail() {
        for value in [f64::NAN, f64::INFINITY, -1e-3] {
            let mut network = Network::new();
            let input = network.node("in");
            let output = network.node("out");
            network.conductance(input, output, 1e-3);
            network.capacitance(output, GROUND, value);
            network.drive(input);
            let error = network.solve(1e3).unwrap_err();
            assert!(matches!(
                &error,
                NetworkError::BadValue { kind: "capacitance", a, .. } if a == "out"
            ));
        }
    }

    #[test]
    fn foreign_node_fails() {
        let mut network = Network::new();
        let input = network.node("in");
        network.conductance(input, GROUND, 1e-3);
        network.conductance(input, Node(7), 1e-3);
        network.drive(input);
        assert!(matches!(
            network.solve(0.0),
            Err(NetworkError::UnknownNode(7))
        ));
    }

    #[test]
    #[should_panic(expected = "already in use")]
    fn repeated_name_panics() {
        let mut network = Network::new();
        network.node("out");
        network.node("out");
    }

    #[test]
    fn sweep_includes_both_ends() {
        let freqs = log_frequencies(1e3, 1e6, 10);
        assert_eq!(freqs.len(), 31);
        assert_eq!(freqs[0], 1e3);
        assert_eq!(freqs[30], 1e6);
        assert!((freqs[10] / 1e4 - 1.0).abs() < 1e-12);

        // 2.5 decades at 4 a decade is 10 steps
        assert_eq!(log_frequencies(1.0, 10f64.powf(2.5), 4).len(), 11);
    }

    #[test]
    fn p2_of_three_poles() {
        let (freqs, gains) = sweep(&[1e4, 212e6, 260e6], 1000.0);
        let figures = loop_figures(&freqs, &gains).unwrap();

        // tan(atan(x/212) + atan(x/260)) = 1 gives x^2 + 472 x - 55120 = 0, x = 96.9 MHz
        assert!((figures.p2_hz / 96.9e6 - 1.0).abs() < 0.02);
        assert!((figures.dc_gain_db - 60.0).abs() < 1e-6);
    }

    #[test]
    fn ugf_and_margin_of_two_poles() {
        let (freqs, gains) = sweep(&[1e5, 200e6], 1000.0);
        let figures = loop_figures(&freqs, &gains).unwrap();

        // f^2 (1 + f^2 / 200^2) = 100^2 (f in MHz) gives ugf 91.0 MHz
        assert!((figures.ugf_hz / 91.0e6 - 1.0).abs() < 0.02);

        // 180 - (90 - 0.06) - atan(91.0 / 200) = 180 - 89.94 - 24.47 = 65.6 deg
        assert!((figures.pm_deg - 65.6).abs() < 1.0);
    }

    // a falling function of frequency, bisected on a log scale over the sweep
    fn falling_zero(function: impl Fn(f64) -> f64) -> f64 {
        let (mut low, mut high) = (1.0, 1e11);
        assert!(function(low) > 0.0 && function(high) < 0.0);
        for _ in 0..200 {
            let middle = f64::sqrt(low * high);
            if function(middle) > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        low
    }

    // ugf, margin and p2 from the poles themselves, with p2 taken 135 deg below
    // the phase at 1 Hz, the first point of `sweep`
    fn hand_figures(poles_hz: &[f64], gain: f64) -> (f64, f64, f64) {
        let lag_deg = |freq: f64| {
            poles_hz
                .iter()
                .map(|pole| (freq / pole).atan().to_degrees())
                .sum::<f64>()
        };
        let ugf_hz = falling_zero(|freq| poles(freq, gain, poles_hz).norm() - 1.0);
        let p2_hz = falling_zero(|freq| lag_deg(1.0) + P2_FALL_DEG - lag_deg(freq));
        (ugf_hz, 180.0 - lag_deg(ugf_hz), p2_hz)
    }

    fn assert_hand(poles_hz: &[f64], gain: f64) -> LoopFigures {
        let (freqs, gains) = sweep(poles_hz, gain);
        let figures = loop_figures(&freqs, &gains).unwrap();
        let (ugf_hz, pm_deg, p2_hz) = hand_figures(poles_hz, gain);
        assert!(
            (figures.ugf_hz / ugf_hz - 1.0).abs() < 1e-4,
            "{figures:?}, ugf {ugf_hz}"
        );
        assert!(
            (figures.pm_deg - pm_deg).abs() < 0.01,
            "{figures:?}, margin {pm_deg}"
        );
        assert!(
            (figures.p2_hz / p2_hz - 1.0).abs() < 1e-4,
            "{figures:?}, p2 {p2_hz}"
        );
        figures
    }

    // 1.59 kHz and 1.59 MHz: the loop crosses at 1.250 MHz, where the phase is
    // -(89.93 + 38.17) = -128.10 deg, so the margin is 51.90 deg, not the 84.08
    // deg that a reading relative to 1 kHz (-32.18 deg) would give
    #[test]
    fn margin_of_a_low_first_pole() {
        let figures = assert_hand(&[1.59e3, 1.59e6], 1000.0);
        assert!((figures.pm_deg - 51.90).abs() < 0.01);
    }

    // 1.59 MHz and twice 15.9 MHz: the loop crosses at 72.65 MHz, where the
    // phase is -(88.75 + 2 * 77.66) = -244.06 deg, so the margin is -64.06 deg,
    // and p2 is 8.403 MHz (79.29 + 2 * 27.86 = 135 deg)
    #[test]
    fn margin_past_180_degrees_is_negative() {
        let figures = assert_hand(&[1.59e6, 15.9e6, 15.9e6], 1000.0);
        assert!((figures.pm_deg + 64.06).abs() < 0.01);
    }

    #[test]
    fn refused_sweeps() {
        let (freqs, gains) = sweep(&[1e5, 200e6], 1000.0);

        let short = &gains[..gains.len() - 1];
        assert!(matches!(
            loop_figures(&freqs, short),
            Err(NetworkError::LengthMismatch { .. })
        ));

        let mut broken = gains.clone();
        broken[40].im = f64::NAN;
        assert!(matches!(
            loop_figures(&freqs, &broken),
            Err(NetworkError::NonFinite { index: 40, .. })
        ));

        let weak: Vec<Complex> = gains.iter().map(|&gain| gain * 1e-3 * 0.9).collect();
        assert!(matches!(
            loop_figures(&freqs, &weak),
            Err(NetworkError::LowGain { .. })
        ));

        let narrow = &freqs[..500];
        assert!(matches!(
            loop_figures(narrow, &gains[..500]),
            Err(NetworkError::NoCrossing { .. })
        ));

        let inverted: Vec<Complex> = gains.iter().map(|&gain| -gain).collect();
        assert!(matches!(
            loop_figures(&freqs, &inverted),
            Err(NetworkError::WrongSense { .. })
        ));

        let mut shuffled = freqs.clone();
        shuffled.swap(10, 11);
        assert!(matches!(
            loop_figures(&shuffled, &gains),
            Err(NetworkError::FrequencyOrder { index: 11, .. })
        ));

        assert!(matches!(
            loop_figures(&freqs[..1], &gains[..1]),
            Err(NetworkError::TooFewPoints(1))
        ));
    }

    #[test]
    fn single_pole_has_no_p2() {
        let (freqs, gains) = sweep(&[1e5], 1000.0);
        assert!(matches!(
            loop_figures(&freqs, &gains),
            Err(NetworkError::NoPhaseFall { .. })
        ));
    }

    // |H| = 1 / sqrt(1 + x^2) is 3 dB down at x = sqrt(10^0.3 - 1) = 0.99763
    #[test]
    fn bandwidth_of_one_pole() {
        let (freqs, gains) = sweep(&[1e8], 0.8);
        let read = bandwidth_3db(&freqs, &gains).unwrap();
        let hand = 1e8 * (10f64.powf(0.3) - 1.0).sqrt();
        assert!((read / hand - 1.0).abs() < 1e-4, "read {read}, hand {hand}");
    }

    // a peaking pair of poles is read 3 dB below its first point, not below its peak
    #[test]
    fn bandwidth_of_a_peaking_pair() {
        let (pole_hz, q) = (50e6, 1.2);
        let response = |freq: f64| {
            let x = freq / pole_hz;
            Complex::ONE / Complex::new(1.0 - x * x, x / q)
        };
        let freqs = log_frequencies(1.0, 1e11, 100);
        let gains: Vec<Complex> = freqs.iter().map(|&f| response(f)).collect();
        let read = bandwidth_3db(&freqs, &gains).unwrap();
        let hand = falling_zero(|f| 20.0 * response(f).norm().log10() + 3.0);
        assert!((read / hand - 1.0).abs() < 1e-4, "read {read}, hand {hand}");
        assert!(read > pole_hz, "{read}");
    }

    // a shelf just above and just below 3 dB down
    #[test]
    fn bandwidth_just_past_three_db() {
        let shelf = |depth_db: f64| {
            let ratio = 10f64.powf(-depth_db / 20.0);
            let freqs = log_frequencies(1.0, 1e11, 100);
            let gains: Vec<Complex> = freqs
                .iter()
                .map(|&f| Complex::new(1.0, f * ratio / 1e8) / Complex::new(1.0, f / 1e8))
                .collect();
            bandwidth_3db(&freqs, &gains)
        };
        assert!(shelf(3.01).is_ok());
        assert!(matches!(shelf(2.99), Err(NetworkError::NoBandwidth { .. })));
    }

    #[test]
    fn refused_bandwidths() {
        let (freqs, gains) = sweep(&[1e8], 1.0);

        let flat = vec![Complex::ONE; freqs.len()];
        assert!(matches!(
            bandwidth_3db(&freqs, &flat),
            Err(NetworkError::NoBandwidth { .. })
        ));

        let short = 700;
        assert!(freqs[short] < 1e8);
        assert!(matches!(
            bandwidth_3db(&freqs[..short], &gains[..short]),
            Err(NetworkError::NoBandwidth { .. })
        ));

        let mut broken = gains.clone();
        broken[12].re = f64::NAN;
        assert!(matches!(
            bandwidth_3db(&freqs, &broken),
            Err(NetworkError::NonFinite { index: 12, .. })
        ));

        assert!(matches!(
            bandwidth_3db(&freqs, &gains[1..]),
            Err(NetworkError::LengthMismatch { .. })
        ));
    }

    // a series source between out and fb: the load on fb hangs on out, so
    // -v(out) / v(fb) = (gm + 1/Rf) * RL = (1 mS + 0.1 mS) * 10 kohm = 11
    #[test]
    fn series_injection_carries_the_load_of_its_node() {
        let mut net = Network::new();
        let out = net.node("out");
        let fb = net.node("fb");
        net.inject(out, fb);
        net.vccs(out, GROUND, fb, GROUND, 1e-3);
        net.conductance(out, GROUND, 1e-4);
        net.conductance(fb, GROUND, 1e-4);
        let solution = net.solve(0.0).unwrap();
        let (v_out, v_fb) = (solution.at(out), solution.at(fb));
        assert!(((v_fb - v_out) - Complex::ONE).norm() < 1e-12);
        let ratio = -(v_out / v_fb);
        assert!(
            (ratio.re - 11.0).abs() < 1e-9 && ratio.im.abs() < 1e-9,
            "{ratio:?}"
        );
    }

    // a capacitor on fb draws its current from out through the source, so
    // -v(out) / v(fb) = (gm + j w C) / G = (1 mS + j 1 mS) / 0.1 mS at w C = 1 mS
    #[test]
    fn series_injection_carries_the_capacitance_of_its_node() {
        let (gm, siemens, farads) = (1e-3, 1e-4, 1e-12);
        let freq = 1e-3 / (2.0 * PI * farads);
        let mut net = Network::new();
        let out = net.node("out");
        let fb = net.node("fb");
        net.inject(out, fb);
        net.vccs(out, GROUND, fb, GROUND, gm);
        net.conductance(out, GROUND, siemens);
        net.capacitance(fb, GROUND, farads);
        let solution = net.solve(freq).unwrap();
        let ratio = -(solution.at(out) / solution.at(fb));
        assert!(
            (ratio - Complex::new(10.0, 10.0)).norm() < 1e-9,
            "{ratio:?}"
        );
    }

    // Kirchhoff: with a unit current into out and the source at 0 V, the currents that leave out
    // and fb through their elements add up to the unit, and none leaves inner, where both
    // transconductances start or end; a transconductance of the wrong sense would unbalance it
    #[test]
    fn current_out_keeps_each_node_in_balance() {
        let mut net = Network::new();
        let out = net.node("out");
        let fb = net.node("fb");
        let inner = net.node("inner");
        net.inject(out, fb);
        net.vccs(inner, GROUND, fb, GROUND, 2e-3);
        net.conductance(inner, GROUND, 1e-4);
        net.capacitance(inner, out, 0.5e-12);
        net.vccs(out, inner, inner, GROUND, 1e-3);
        net.conductance(out, GROUND, 2e-2);
        net.capacitance(fb, GROUND, 1e-12);
        net.capacitance(fb, inner, 0.2e-12);
        for f in [1e6, 1e8] {
            let solution = net.solve_current(f, out).unwrap();
            let (at_out, at_fb) = (net.current_out(&solution, out, f), net.current_out(&solution, fb, f));
            assert!((at_out + at_fb - Complex::ONE).norm() < 1e-9, "{f} Hz: {at_out:?} + {at_fb:?}");
            assert!(at_fb.norm() > 1e-6 && (at_out - Complex::ONE).norm() > 1e-6, "{f} Hz");
            let at_inner = net.current_out(&solution, inner, f);
            assert!(at_inner.norm() < 1e-12, "{f} Hz: {at_inner:?}");
        }
    }

    #[test]
    fn network_loop_matches_formula() {
        let (gm, r1, c1, r2, c2) = (1e-3, 1e6, 1e-12, 1e3, 0.5e-12);

        // inverting gm stage, r1 c1 at its output, then r2 into c2
        let mut network = Network::new();
        let gate = network.node("gate");
        let first = network.node("first");
        let output = network.node("out");
        network.vccs(first, GROUND, gate, GROUND, gm);
        network.conductance(first, GROUND, 1.0 / r1);
        network.capacitance(first, GROUND, c1);
        network.conductance(first, output, 1.0 / r2);
        network.capacitance(output, GROUND, c2);
        network.drive(gate);

        // loop broken at the gate, so T = -v(out)
        let freqs = log_frequencies(1e3, 1e11, 50);
        let solved: Vec<Complex> = freqs
            .iter()
            .map(|&freq| -network.solve(freq).unwrap().at(output))
            .collect();

        // T = gm / ((1 + s r2 c2)(1/r1 + 1/r2 + s c1) - 1/r2)
        let formula: Vec<Complex> = freqs
            .iter()
            .map(|&freq| {
                let s = Complex::new(0.0, 2.0 * PI * freq);
                let load = (Complex::ONE + s * (r2 * c2))
                    * (Complex::from_real(1.0 / r1 + 1.0 / r2) + s * c1)
                    - Complex::from_real(1.0 / r2);
                Complex::from_real(gm) / load
            })
            .collect();

        let from_network = loop_figures(&freqs, &solved).unwrap();
        let from_formula = loop_figures(&freqs, &formula).unwrap();

        // dc gain gm r1 = 1000 (60 dB)
        assert!((from_network.dc_gain_db - 60.0).abs() < 1e-3);
        assert!((from_network.ugf_hz / from_formula.ugf_hz - 1.0).abs() < 1e-9);
        assert!((from_network.pm_deg - from_formula.pm_deg).abs() < 1e-6);
        assert!((from_network.p2_hz / from_formula.p2_hz - 1.0).abs() < 1e-9);
        for (left, right) in solved.iter().zip(&formula) {
            assert!((*left - *right).norm() < 1e-9 * right.norm());
        }
    }
}
