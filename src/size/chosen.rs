use crate::device::OpPoint;
use crate::sizing;
use crate::spec::Spec;

use super::{reflection, Choice, Cornered, Half};

pub(super) struct Chosen<'a> {
    pub(super) point: OpPoint,
    pub(super) halves: Vec<Half<'a>>,
}

pub(super) fn step_chosen<'a>(
    spec: &Spec,
    pad: f64,
    cornered: &'a [Cornered],
    typical: usize,
    choice: &Choice,
    print: &mut dyn FnMut(&str),
) -> Result<Chosen<'a>, String> {
    let point = cornered[typical].inputs[choice.index].clone();
    let halves = cornered
        .iter()
        .map(|corner| corner.at(spec, pad, choice.index, choice.resistance))
        .collect::<Result<Vec<_>, _>>()?;
    print(&format!(
        "step 5: Nx = {} x {} at IC1 = {:.3} mA at tt, at every corner",
        point.nx,
        point.instances,
        point.ic * 1e3
    ));
    for (corner, half) in cornered.iter().zip(&halves) {
        let z = sizing::input_impedance(&half.device, &half.collector, &half.around, &choice.matched);
        print(&format!(
            "  {:<18} IC1 {:.3} mA (x {:.3}), IDD {:.3} mA with the bias, Zin = {:6.2} {:+7.2}j ohm, S11 = {:6.2} dB",
            corner.corner.name,
            half.device.ic * 1e3,
            corner.scale,
            (2.0 * half.device.ic + spec.budget.bias_current) * 1e3,
            z.re,
            z.im,
            20.0 * reflection(z, choice.resistance).log10()
        ));
    }
    Ok(Chosen { point, halves })
}
