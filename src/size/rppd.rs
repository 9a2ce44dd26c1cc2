/// rppd runs of one width at two lengths for every corner. rppd is affine in its length (the
/// heads add a fixed part), so the two give its resistance at any length.
pub struct RppdRuns {
    pub runs: Vec<(String, f64, f64)>, // corner, length, ohms
}

impl RppdRuns {
    fn ends(&self, corner: &str) -> Result<(&(String, f64, f64), &(String, f64, f64)), String> {
        let runs: Vec<&(String, f64, f64)> = self.runs.iter().filter(|(name, _, _)| name == corner).collect();
        let [short, long] = runs[..] else {
            return Err(format!("no two rppd runs at {corner}"));
        };
        Ok((short, long))
    }

    pub fn at(&self, corner: &str, length: f64) -> Result<f64, String> {
        let (short, long) = self.ends(corner)?;
        let ohms = short.2 + (length - short.1) * (long.2 - short.2) / (long.1 - short.1);
        if !(ohms.is_finite() && ohms > 0.0) {
            return Err(format!("the rppd runs at {corner} give {ohms} ohm at {:.3} um", length * 1e6));
        }
        Ok(ohms)
    }

    /// The length that gives `ohms` at `corner`.
    pub fn length_for(&self, corner: &str, ohms: f64) -> Result<f64, String> {
        let (short, long) = self.ends(corner)?;
        let length = short.1 + (ohms - short.2) * (long.1 - short.1) / (long.2 - short.2);
        if !length.is_finite() {
            return Err(format!("the rppd runs at {corner} give no length for {ohms} ohm"));
        }
        Ok(length)
    }
}
