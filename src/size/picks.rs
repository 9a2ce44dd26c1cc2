/// The corner and the candidate of a figure, for the error of a pick.
#[derive(Clone, Debug, PartialEq)]
pub struct Place {
    pub corner: String,
    pub candidate: String,
}

fn pick_by<T>(
    entries: impl IntoIterator<Item = (f64, T)>,
    what: &str,
    place: impl Fn(&T) -> Place,
    better: fn(f64, f64) -> bool,
) -> Result<(f64, T), String> {
    let mut kept: Option<(f64, T)> = None;
    for (value, item) in entries {
        if !value.is_finite() {
            let Place { corner, candidate } = place(&item);
            return Err(format!("{what} of {candidate} at {corner} is {value}, which no pick accepts"));
        }
        if kept.as_ref().map_or(true, |(figure, _)| better(value, *figure)) {
            kept = Some((value, item));
        }
    }
    kept.ok_or_else(|| format!("no {what} to pick from"))
}

/// The entry with the greatest figure, the first of equal ones. A figure that is not a finite
/// number stops the pick with the corner and the candidate that `place` gives for it.
pub fn greatest_by<T>(
    entries: impl IntoIterator<Item = (f64, T)>,
    what: &str,
    place: impl Fn(&T) -> Place,
) -> Result<(f64, T), String> {
    pick_by(entries, what, place, |value, figure| value > figure)
}

/// The entry with the least figure, as `greatest_by` otherwise.
pub fn least_by<T>(
    entries: impl IntoIterator<Item = (f64, T)>,
    what: &str,
    place: impl Fn(&T) -> Place,
) -> Result<(f64, T), String> {
    pick_by(entries, what, place, |value, figure| value < figure)
}

fn at_corner(candidate: &str) -> impl Fn(&&str) -> Place + '_ {
    move |corner| Place { corner: corner.to_string(), candidate: candidate.to_string() }
}

fn by_corner<'a>(figures: impl IntoIterator<Item = (&'a str, f64)>) -> impl Iterator<Item = (f64, &'a str)> {
    figures.into_iter().map(|(corner, value)| (value, corner))
}

/// The largest |S11| of one candidate over the corners, and its corner.
pub fn worst_reflection<'a>(candidate: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(f64, &'a str), String> {
    greatest_by(by_corner(figures), "|S11|", at_corner(candidate))
}

/// The largest IC1 of one candidate over the corners, and its corner.
pub fn worst_current<'a>(candidate: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(f64, &'a str), String> {
    greatest_by(by_corner(figures), "IC1", at_corner(candidate))
}

/// The lowest gain of one candidate over the corners, and its corner.
pub fn worst_gain<'a>(candidate: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(f64, &'a str), String> {
    least_by(by_corner(figures), "the gain", at_corner(candidate))
}
