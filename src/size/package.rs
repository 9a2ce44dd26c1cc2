use std::path::Path;

use crate::device::{self, OpPoint};
use crate::kit::Kit;
use crate::sizing::Match;
use crate::spec::Spec;

use super::{base_feed, round_to, text};

pub struct Package {
    pub base_inductor: f64,
    pub emitter_length: f64,
    pub ratio: f64, // emitters of a half over the replica's
    pub replica_feed_length: f64,
}

pub(super) fn step_package(
    kit: &Kit,
    spec: &Spec,
    point: &OpPoint,
    matched: &Match,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<Package, String> {
    let feed = base_feed(spec);
    let emitter_length = round_to(matched.emitter / spec.bondwire_per_meter, 1e-6);
    let base_inductor = round_to(matched.base, 10e-12);
    let ratio = (point.nx * point.instances) as f64 / spec.carried.replica_nx as f64;
    let replica_feed_length =
        device::replica_feed_length(kit, &feed, ratio * feed.segments as f64, work).map_err(text)?;
    print(&format!(
        "step 8: external base inductor {:.2} nH, emitter bondwire {:.3} mm ({:.3} nH at {:.2} nH/mm), \
         replica base feed {:.2} um of rppd ({ratio} times the feed of one half)",
        base_inductor * 1e9,
        emitter_length * 1e3,
        matched.emitter * 1e9,
        spec.bondwire_per_meter * 1e6,
        replica_feed_length * 1e6
    ));
    Ok(Package { base_inductor, emitter_length, ratio, replica_feed_length })
}
