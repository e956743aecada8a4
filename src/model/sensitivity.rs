use std::collections::BTreeMap;

use serde::Serialize;

use crate::model::circuit::Driver;
use crate::model::loops::{self, AmplifierSignals, Load, Loop, Reading, WiredNet, Wiring};
use crate::model::sizer::{Evaluation, Sizer};
use crate::model::worst::{worst, Sense};
use crate::model::ModelError;

pub const STEP_FF: f64 = 10.0;
pub const BUDGET_DEG: f64 = 1.0;

// no limit is set above 1 pF, about three times the wiring extracted on fb of error_amp_n, so a
// net of almost no cost is neither given a limit that no layout approaches nor run far past it
const CEILING_FF: f64 = 1000.0;

// scalings of the limits before the combined run must hold the budget; each aims a hundredth
// below it, so a cost that grows slower than the wiring still lands inside
const SCALINGS: usize = 20;
const AIM: f64 = 0.99;

// a margin recomputed at a judged point must match the sizer's own to this many degrees
const RECORDED_TOLERANCE_DEG: f64 = 1e-9;

#[derive(Debug, Clone, Serialize)]
pub struct Margin {
    pub pm_deg: f64,
    pub at: String,
}

// the least margin over every judged point, the least of each loop, and each point's own
#[derive(Debug, Clone)]
struct Margins {
    least: Margin,
    loop_n: Margin,
    loop_p: Margin,
    each: Vec<(String, f64)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Effect {
    Costs,
    Raises,
    None,
}

impl Effect {
    pub fn of(change_deg: f64) -> Effect {
        if change_deg < 0.0 {
            Effect::Costs
        } else if change_deg > 0.0 {
            Effect::Raises
        } else {
            Effect::None
        }
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct NodeRow {
    pub amplifier: Option<String>,
    pub net: String,
    pub change_deg_per_10ff: f64,
    pub least_with_step: Margin,
    pub loop_n_change_deg_per_10ff: f64,
    pub loop_p_change_deg_per_10ff: f64,
    pub loop_change_deg_per_10ff: f64,
    pub effect: Effect,
    pub rank: usize,
    pub limit_ff: Option<f64>,
    pub at_ceiling: bool,
    pub point_changes_deg_per_10ff: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Combined {
    pub scale: f64,
    pub runs: usize,
    pub least: Margin,
    pub least_loop_n: Margin,
    pub least_loop_p: Margin,
    pub cost_deg: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct NodeMargins {
    pub step_ff: f64,
    pub budget_deg: f64,
    pub ceiling_ff: f64,
    pub least: Margin,
    pub least_loop_n: Margin,
    pub least_loop_p: Margin,
    pub point_pm_deg: BTreeMap<String, f64>,
    pub nodes: Vec<NodeRow>,
    pub combined: Combined,
}

// pm of each judged loop, by its label
type Readings = Vec<(String, Loop, f64)>;

// one point where the sizer judges loop_n or loop_p, with its small-signal values
struct Judged {
    label: String,
    loops: Vec<(Loop, f64)>,
    en: AmplifierSignals,
    ep: AmplifierSignals,
}

fn judged_points(
    sizer: &Sizer,
    driver: &Driver,
    evaluation: &Evaluation,
) -> Result<Vec<Judged>, ModelError> {
    let mut judged = Vec::new();
    for p in &evaluation.points {
        let loops: Vec<(Loop, f64)> = p
            .loops
            .iter()
            .filter(|l| matches!(l.which, Loop::N | Loop::P) && l.reading == Reading::Connected)
            .map(|l| (l.which, l.pm_deg))
            .collect();
        if loops.is_empty() {
            continue;
        }
        let (corner, tables) = sizer
            .corners
            .iter()
            .find(|(c, _)| c.name == p.corner)
            .ok_or_else(|| {
                ModelError::Design(format!(
                    "the evaluation names a corner {} that the sizer has not",
                    p.corner
                ))
            })?;
        let dc = sizer.dc(driver, corner, tables, p.ibias_ua, p.vin_v, 0.0)?;
        let (en, ep) = sizer.signals(driver, corner, tables, &dc)?;
        judged.push(Judged {
            label: format!("{} {} uA {}", p.corner, p.ibias_ua, p.point.label()),
            loops,
            en,
            ep,
        });
    }
    if judged.is_empty() {
        return Err(ModelError::Design(
            "the evaluation judges no loop_n or loop_p margin".into(),
        ));
    }
    Ok(judged)
}

// pm of every judged loop under each wiring, spread over the machine's threads
fn margins(
    driver: &Driver,
    judged: &[Judged],
    load: &Load,
    wirings: &[Wiring],
) -> Result<Vec<Margins>, ModelError> {
    let jobs: Vec<(usize, &Judged)> = (0..wirings.len())
        .flat_map(|w| judged.iter().map(move |j| (w, j)))
        .collect();
    let threads = std::thread::available_parallelism()
        .map_or(1, |n| n.get())
        .min(jobs.len())
        .max(1);
    let size = jobs.len().div_ceil(threads);
    let mut results: Vec<Option<Result<Readings, ModelError>>> =
        (0..jobs.len()).map(|_| None).collect();
    std::thread::scope(|scope| {
        for (chunk_index, chunk) in results.chunks_mut(size).enumerate() {
            let jobs = &jobs;
            scope.spawn(move || {
                for (offset, slot) in chunk.iter_mut().enumerate() {
                    let (w, point) = jobs[chunk_index * size + offset];
                    let load = Load {
                        ohm: load.ohm,
                        farad: load.farad,
                        wiring: wirings[w].clone(),
                    };
                    *slot = Some(
                        point
                            .loops
                            .iter()
                            .map(|&(which, _)| {
                                let f = loops::figures(driver, &point.en, &point.ep, &load, which, Reading::Connected)?;
                                Ok((
                                    format!("{} {}", point.label, which.label()),
                                    which,
                                    f.pm_deg,
                                ))
                            })
                            .collect(),
                    );
                }
            });
        }
    });

    let mut per_wiring: Vec<Readings> = vec![Vec::new(); wirings.len()];
    for ((w, _), result) in jobs.iter().zip(results) {
        per_wiring[*w].extend(result.expect("every job ran")?);
    }
    per_wiring
        .into_iter()
        .map(|entries| least_of(&entries))
        .collect()
}

// the lower of the changes of the least of loop_n and of loop_p
fn loop_change(run: &Margins, base: &Margins) -> f64 {
    (run.loop_n.pm_deg - base.loop_n.pm_deg).min(run.loop_p.pm_deg - base.loop_p.pm_deg)
}

fn least_of(entries: &[(String, Loop, f64)]) -> Result<Margins, ModelError> {
    let pick = |which: Option<Loop>| -> Result<Margin, ModelError> {
        let chosen: Vec<(&str, f64)> = entries
            .iter()
            .filter(|(_, l, _)| which.is_none_or(|w| w == *l))
            .map(|(label, _, pm)| (label.as_str(), *pm))
            .collect();
        let (at, pm_deg) = worst(&chosen, Sense::Least).map_err(ModelError::Solve)?;
        Ok(Margin {
            pm_deg: *pm_deg,
            at: at.to_string(),
        })
    };
    Ok(Margins {
        least: pick(None)?,
        loop_n: pick(Some(Loop::N))?,
        loop_p: pick(Some(Loop::P))?,
        each: entries
            .iter()
            .map(|(label, _, pm)| (label.clone(), *pm))
            .collect(),
    })
}

pub fn node_margins(
    sizer: &Sizer,
    driver: &Driver,
    evaluation: &Evaluation,
) -> Result<NodeMargins, ModelError> {
    let judged = judged_points(sizer, driver, evaluation)?;
    let load = sizer.load();
    let nets = WiredNet::all();

    // the bare schematic and each net alone at one step
    let mut wirings = vec![Wiring::none()];
    wirings.extend(nets.iter().map(|&net| Wiring::single(net, STEP_FF * 1e-15)));
    let runs = margins(driver, &judged, &load, &wirings)?;
    let base = &runs[0];
    let recorded = judged.iter().flat_map(|j| {
        j.loops
            .iter()
            .map(move |(which, pm)| (format!("{} {}", j.label, which.label()), *pm))
    });
    for ((label, pm), (again, repeated)) in recorded.zip(&base.each) {
        if label != *again || !((pm - repeated).abs() <= RECORDED_TOLERANCE_DEG) {
            return Err(ModelError::Solve(format!(
                "the bare schematic reads pm {repeated} at {again}, where the sizer read {pm} at {label}"
            )));
        }
    }

    // each loop's own least sets the limits, because the least of both can sit on the other
    // loop and hide a net's cost until the two cross
    let changes: BTreeMap<WiredNet, f64> = nets
        .iter()
        .zip(&runs[1..])
        .map(|(&net, run)| (net, loop_change(run, base)))
        .collect();
    let mut last = None;
    let allocation = allocate(&nets, &changes, |wiring| {
        let run = margins(driver, &judged, &load, std::slice::from_ref(wiring))?.remove(0);
        let cost = -loop_change(&run, base);
        last = Some(run);
        Ok(cost)
    })?;
    let last = last.unwrap_or_else(|| base.clone());

    let nodes = nets
        .iter()
        .zip(&runs[1..])
        .zip(&allocation.rows)
        .map(|((&net, run), row)| NodeRow {
            amplifier: net.amplifier().map(|side| side.label().to_string()),
            net: net.net().to_string(),
            change_deg_per_10ff: run.least.pm_deg - base.least.pm_deg,
            least_with_step: run.least.clone(),
            loop_n_change_deg_per_10ff: run.loop_n.pm_deg - base.loop_n.pm_deg,
            loop_p_change_deg_per_10ff: run.loop_p.pm_deg - base.loop_p.pm_deg,
            loop_change_deg_per_10ff: row.change_deg,
            effect: Effect::of(row.change_deg),
            rank: row.rank,
            limit_ff: row.limit_ff,
            at_ceiling: row.at_ceiling,
            point_changes_deg_per_10ff: run
                .each
                .iter()
                .zip(&base.each)
                .map(|((label, pm), (_, bare))| (label.clone(), pm - bare))
                .collect(),
        })
        .collect();
    Ok(NodeMargins {
        step_ff: STEP_FF,
        budget_deg: BUDGET_DEG,
        ceiling_ff: CEILING_FF,
        least: base.least.clone(),
        least_loop_n: base.loop_n.clone(),
        least_loop_p: base.loop_p.clone(),
        point_pm_deg: base.each.iter().cloned().collect(),
        nodes,
        combined: Combined {
            scale: allocation.scale,
            runs: allocation.runs,
            least: last.least,
            least_loop_n: last.loop_n,
            least_loop_p: last.loop_p,
            cost_deg: allocation.cost_deg,
        },
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct LimitRow {
    pub net: WiredNet,
    pub change_deg: f64,
    pub rank: usize,
    pub limit_ff: Option<f64>,
    pub at_ceiling: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Allocation {
    pub rows: Vec<LimitRow>,
    pub scale: f64,
    pub runs: usize,
    pub cost_deg: f64,
}

// Every net whose step lowers the margin gets an equal share of the budget, and its limit is that
// share over its cost per fF, held at the ceiling. The share that a net at the ceiling leaves unused
// goes to the others. combined returns the cost in degrees of a wiring.
pub fn allocate(
    nets: &[WiredNet],
    changes: &BTreeMap<WiredNet, f64>,
    mut combined: impl FnMut(&Wiring) -> Result<f64, ModelError>,
) -> Result<Allocation, ModelError> {
    // checks
    for (index, net) in nets.iter().enumerate() {
        if nets[..index].contains(net) {
            return Err(ModelError::Design(format!(
                "{} is listed twice",
                net.label()
            )));
        }
    }
    if let Some(net) = changes.keys().find(|net| !nets.contains(net)) {
        return Err(ModelError::Design(format!(
            "a change is given for {}, which is not in the table",
            net.label()
        )));
    }
    let mut given = Vec::new();
    for &net in nets {
        let change = *changes.get(&net).ok_or_else(|| {
            ModelError::Design(format!(
                "no change of the margin is given for {}",
                net.label()
            ))
        })?;
        if !change.is_finite() {
            return Err(ModelError::Design(format!(
                "the change of the margin for {} is {change}",
                net.label()
            )));
        }
        given.push((net, change));
    }

    // rank by cost, the table order breaking ties
    let mut order: Vec<usize> = (0..given.len()).collect();
    order.sort_by(|&a, &b| given[a].1.total_cmp(&given[b].1));
    let mut rank = vec![0; given.len()];
    for (place, &index) in order.iter().enumerate() {
        rank[index] = place + 1;
    }

    // equal shares, the cheapest nets first at the ceiling
    let cost_per_ff = |index: usize| -given[index].1 / STEP_FF;
    let mut unscaled: Vec<Option<f64>> = vec![None; given.len()];
    let mut open: Vec<usize> = order
        .iter()
        .rev()
        .copied()
        .filter(|&index| Effect::of(given[index].1) == Effect::Costs)
        .collect();
    let mut left_deg = BUDGET_DEG;
    while let Some(&cheapest) = open.first() {
        let share_deg = left_deg / open.len() as f64;
        if share_deg / cost_per_ff(cheapest) > CEILING_FF {
            unscaled[cheapest] = Some(CEILING_FF);
            left_deg -= cost_per_ff(cheapest) * CEILING_FF;
            open.remove(0);
        } else {
            for &index in &open {
                unscaled[index] = Some(share_deg / cost_per_ff(index));
            }
            break;
        }
    }

    // the combined run, scaled down until it holds the budget
    let mut scale = 1.0;
    let mut runs = 0;
    let cost_deg = loop {
        let wiring = Wiring {
            farads: given
                .iter()
                .zip(&unscaled)
                .filter_map(|(&(net, _), limit)| limit.map(|ff| (net, ff * scale * 1e-15)))
                .collect(),
        };
        let cost = if wiring.farads.is_empty() {
            0.0
        } else {
            combined(&wiring)?
        };
        runs += 1;
        if !cost.is_finite() {
            return Err(ModelError::Solve(format!(
                "the combined wiring at scale {scale} costs {cost} degrees"
            )));
        }
        if cost <= BUDGET_DEG {
            break cost;
        }
        if runs == SCALINGS {
            return Err(ModelError::Solve(format!(
                "the combined wiring still costs {cost:.4} degrees after {runs} scalings of the limits"
            )));
        }
        scale *= AIM * BUDGET_DEG / cost;
    };

    Ok(Allocation {
        rows: given
            .iter()
            .zip(&unscaled)
            .zip(&rank)
            .map(|((&(net, change_deg), limit), &rank)| LimitRow {
                net,
                change_deg,
                rank,
                limit_ff: limit.map(|ff| ff * scale),
                at_ceiling: *limit == Some(CEILING_FF),
            })
            .collect(),
        scale,
        runs,
        cost_deg,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::loops::{AmplifierNet, ErrorAmplifier};

    const EN_N1: WiredNet = WiredNet::Amplifier(ErrorAmplifier::En, AmplifierNet::N1);
    const EP_OUT: WiredNet = WiredNet::Amplifier(ErrorAmplifier::Ep, AmplifierNet::Out);
    const EP_TAIL_B: WiredNet = WiredNet::Amplifier(ErrorAmplifier::Ep, AmplifierNet::TailB);
    const EP_VIN: WiredNet = WiredNet::Amplifier(ErrorAmplifier::Ep, AmplifierNet::Vin);

    fn changes(given: &[(WiredNet, f64)]) -> BTreeMap<WiredNet, f64> {
        given.iter().copied().collect()
    }

    // each net costs its change per 10 fF in proportion, times factor
    fn linear(
        given: &[(WiredNet, f64)],
        factor: f64,
    ) -> impl FnMut(&Wiring) -> Result<f64, ModelError> + '_ {
        move |wiring: &Wiring| {
            Ok(factor
                * wiring
                    .farads
                    .iter()
                    .map(|(net, farads)| {
                        let change = given.iter().find(|(n, _)| n == net).unwrap().1;
                        -change * farads * 1e15 / STEP_FF
                    })
                    .sum::<f64>())
        }
    }

    fn row(allocation: &Allocation, net: WiredNet) -> &LimitRow {
        allocation.rows.iter().find(|r| r.net == net).unwrap()
    }

    // half the budget each: 0.5 / 0.02 deg/fF = 25 fF and 0.5 / 0.005 deg/fF = 100 fF
    #[test]
    fn unequal_nets_in_both_orders() {
        let given = [(EN_N1, -0.2), (EP_OUT, -0.05)];
        for nets in [[EN_N1, EP_OUT], [EP_OUT, EN_N1]] {
            let allocation = allocate(&nets, &changes(&given), linear(&given, 0.9)).unwrap();
            assert_eq!(
                allocation.rows.iter().map(|r| r.net).collect::<Vec<_>>(),
                nets
            );
            assert_eq!(row(&allocation, EN_N1).rank, 1);
            assert_eq!(row(&allocation, EP_OUT).rank, 2);
            assert!((row(&allocation, EN_N1).limit_ff.unwrap() - 25.0).abs() < 1e-9);
            assert!((row(&allocation, EP_OUT).limit_ff.unwrap() - 100.0).abs() < 1e-9);
            assert_eq!((allocation.scale, allocation.runs), (1.0, 1));
            assert!((allocation.cost_deg - 0.9).abs() < 1e-9);
        }
    }

    #[test]
    fn net_that_raises_the_margin_has_no_limit() {
        let given = [(EP_TAIL_B, 0.05), (EN_N1, -0.2), (EP_VIN, 0.0)];
        let nets = [EN_N1, EP_TAIL_B, EP_VIN];
        let allocation = allocate(&nets, &changes(&given), linear(&given, 0.5)).unwrap();
        assert_eq!(row(&allocation, EP_TAIL_B).limit_ff, None);
        assert_eq!(row(&allocation, EP_VIN).limit_ff, None);
        assert_eq!(row(&allocation, EP_TAIL_B).rank, 3);
        assert_eq!(Effect::of(0.05), Effect::Raises);
        assert_eq!(Effect::of(0.0), Effect::None);

        // the one costing net takes the whole degree
        assert!((row(&allocation, EN_N1).limit_ff.unwrap() - 50.0).abs() < 1e-9);
    }

    #[test]
    fn nothing_to_limit_costs_nothing() {
        let given = [(EP_TAIL_B, 0.05)];
        let allocation = allocate(
            &[EP_TAIL_B],
            &changes(&given),
            |_| -> Result<f64, ModelError> { panic!("no wiring to run") },
        )
        .unwrap();
        assert_eq!(allocation.cost_deg, 0.0);
        assert_eq!(row(&allocation, EP_TAIL_B).limit_ff, None);
    }

    // 1e-6 deg per 10 fF would take 5e6 fF for its half; held at 1 pF it spends 1e-4 deg, and
    // en n1 takes the rest, (1 - 1e-4) / 0.02 = 49.995 fF
    #[test]
    fn nearly_free_net_is_held_at_the_ceiling() {
        let given = [(EN_N1, -0.2), (EP_OUT, -1e-6)];
        let allocation = allocate(&[EN_N1, EP_OUT], &changes(&given), linear(&given, 0.5)).unwrap();
        assert_eq!(row(&allocation, EP_OUT).limit_ff, Some(CEILING_FF));
        assert!(row(&allocation, EP_OUT).at_ceiling && !row(&allocation, EN_N1).at_ceiling);
        assert!((row(&allocation, EN_N1).limit_ff.unwrap() - 49.995).abs() < 1e-9);
    }

    #[test]
    fn combined_cost_just_past_the_budget_is_scaled() {
        let given = [(EN_N1, -0.2), (EP_OUT, -0.05)];
        let nets = [EN_N1, EP_OUT];

        let held = allocate(&nets, &changes(&given), linear(&given, 0.999)).unwrap();
        assert_eq!((held.scale, held.runs), (1.0, 1));

        let over = allocate(&nets, &changes(&given), linear(&given, 1.001)).unwrap();
        assert_eq!(over.runs, 2);
        assert!((over.scale - AIM / 1.001).abs() < 1e-12);
        assert!((over.cost_deg - AIM).abs() < 1e-9);
        assert!((row(&over, EN_N1).limit_ff.unwrap() - 25.0 * AIM / 1.001).abs() < 1e-9);
    }

    // a cost that grows as the root of the wiring takes more than one scaling
    #[test]
    fn sublinear_cost_is_scaled_until_it_holds() {
        let given = [(EN_N1, -0.2), (EP_OUT, -0.05)];
        let mut inner = linear(&given, 1.0);
        let allocation = allocate(&[EN_N1, EP_OUT], &changes(&given), |wiring: &Wiring| {
            Ok(1.5 * inner(wiring)?.sqrt())
        })
        .unwrap();
        assert!(allocation.runs > 2, "{allocation:?}");
        assert!(allocation.cost_deg <= BUDGET_DEG);
        assert!(
            allocation.cost_deg > AIM * AIM * BUDGET_DEG,
            "{allocation:?}"
        );
        let ratio =
            row(&allocation, EP_OUT).limit_ff.unwrap() / row(&allocation, EN_N1).limit_ff.unwrap();
        assert!((ratio - 4.0).abs() < 1e-9);
    }

    #[test]
    fn combined_cost_that_never_holds_fails() {
        let given = [(EN_N1, -0.2)];
        let error = allocate(&[EN_N1], &changes(&given), |_| Ok(5.0))
            .unwrap_err()
            .to_string();
        assert!(error.contains("after 20 scalings"), "{error}");

        let error = allocate(&[EN_N1], &changes(&given), |_| Ok(f64::NAN))
            .unwrap_err()
            .to_string();
        assert!(error.contains("costs NaN degrees"), "{error}");
    }

    #[test]
    fn garbled_changes_fail() {
        let free = |_: &Wiring| Ok(0.0);
        let nan = allocate(
            &[EN_N1, EP_OUT],
            &changes(&[(EN_N1, -0.2), (EP_OUT, f64::NAN)]),
            free,
        );
        assert!(nan.unwrap_err().to_string().contains("for ep out is NaN"));

        let missing = allocate(&[EN_N1, EP_OUT], &changes(&[(EN_N1, -0.2)]), free);
        assert!(missing
            .unwrap_err()
            .to_string()
            .contains("no change of the margin is given for ep out"));

        let stray = allocate(&[EN_N1], &changes(&[(EN_N1, -0.2), (EP_OUT, -0.1)]), free);
        assert!(stray
            .unwrap_err()
            .to_string()
            .contains("ep out, which is not in the table"));

        let twice = allocate(&[EN_N1, EN_N1], &changes(&[(EN_N1, -0.2)]), free);
        assert!(twice
            .unwrap_err()
            .to_string()
            .contains("en n1 is listed twice"));
    }

    #[test]
    fn unknown_net_names_fail() {
        assert_eq!(
            WiredNet::parse(Some("ep"), "n1").unwrap(),
            WiredNet::Amplifier(ErrorAmplifier::Ep, AmplifierNet::N1)
        );
        assert_eq!(WiredNet::parse(None, "vout").unwrap(), WiredNet::Vout);
        for (amplifier, net) in [
            (Some("ep"), "n3"),
            (Some("eq"), "n1"),
            (None, "n1"),
            (Some("en"), "vout"),
            (Some("EN"), "n1"),
        ] {
            assert!(
                WiredNet::parse(amplifier, net).is_err(),
                "{amplifier:?} {net}"
            );
        }
    }

    #[test]
    fn least_in_both_orders() {
        let entries = [
            ("ff 5.6 uA peak_n loop_n".to_string(), Loop::N, 62.9),
            ("ff 5.6 uA peak_p loop_p".to_string(), Loop::P, 62.8),
            ("tt 7.5 uA rest loop_n".to_string(), Loop::N, 70.0),
        ];
        let mut reversed = entries.clone();
        reversed.reverse();
        for order in [&entries[..], &reversed[..]] {
            let margins = least_of(order).unwrap();
            assert_eq!(margins.least.at, "ff 5.6 uA peak_p loop_p");
            assert_eq!(margins.loop_n.at, "ff 5.6 uA peak_n loop_n");
            assert_eq!(margins.loop_p.pm_deg, 62.8);
        }
        let mut broken = entries.to_vec();
        broken[2].2 = f64::NAN;
        assert!(least_of(&broken).is_err());
        assert!(least_of(&entries[..1]).is_err(), "no loop_p margin");
    }

    // needs the full tables of make tables
    #[test]
    #[ignore]
    fn node_margins_of_the_test_sizing() {
        use std::path::Path;

        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let design = crate::design::Design::load(&root.join("designs/line_driver.toml")).unwrap();
        let tables = crate::tables::lookup::Tables::open(&root.join("build/tables")).unwrap();
        let sizer = Sizer::new(&design, &tables).unwrap();
        let driver =
            crate::netlist::read_sizing(&root.join("tests/cases/sizing_driver.json")).unwrap();
        let evaluation = sizer.evaluate(&driver).unwrap();
        let margins = node_margins(&sizer, &driver, &evaluation).unwrap();

        assert_eq!(margins.nodes.len(), WiredNet::all().len());
        for node in &margins.nodes {
            println!(
                "{} {}: {:+.5} deg per 10 fF, limit {:?} fF",
                node.amplifier.as_deref().unwrap_or("-"),
                node.net,
                node.change_deg_per_10ff,
                node.limit_ff
            );
            // vin is held by its source in every loop bench
            if node.net == "vin" {
                assert_eq!(node.effect, Effect::None);
            }
            assert_eq!(node.limit_ff.is_some(), node.effect == Effect::Costs);
            let lowers =
                node.loop_n_change_deg_per_10ff < 0.0 || node.loop_p_change_deg_per_10ff < 0.0;
            assert_eq!(
                node.limit_ff.is_some(),
                lowers,
                "{} {}",
                node.net,
                node.loop_n_change_deg_per_10ff
            );
        }
        assert!(margins.combined.cost_deg <= BUDGET_DEG);
    }
}
