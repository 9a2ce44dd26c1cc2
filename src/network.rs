use num_complex::Complex64 as C;

pub const BOLTZMANN: f64 = 1.380_649e-23;
pub const CHARGE: f64 = 1.602_176_634e-19;
pub const T0: f64 = 290.0;

/// Node 0 is ground.
pub type Node = usize;

/// A linear small-signal network at one frequency, solved by nodal analysis.
pub struct Network {
    nodes: usize,
    matrix: Vec<Vec<C>>,
    noise: Vec<(Node, Node, f64, &'static str)>,
}

impl Network {
    pub fn new() -> Self {
        Self { nodes: 1, matrix: vec![vec![C::new(0.0, 0.0)]], noise: Vec::new() }
    }

    pub fn node(&mut self) -> Node {
        self.nodes += 1;
        for row in &mut self.matrix {
            row.push(C::new(0.0, 0.0));
        }
        self.matrix.push(vec![C::new(0.0, 0.0); self.nodes]);
        self.nodes - 1
    }

    pub fn admittance(&mut self, a: Node, b: Node, y: C) {
        self.matrix[a][a] += y;
        self.matrix[b][b] += y;
        self.matrix[a][b] -= y;
        self.matrix[b][a] -= y;
    }

    /// Impedance z whose real part is a resistor at `kelvin`, or noiseless for None.
    pub fn branch(&mut self, a: Node, b: Node, z: C, kelvin: Option<f64>, label: &'static str) {
        let y = 1.0 / z;
        self.admittance(a, b, y);
        if let Some(kelvin) = kelvin {
            if z.re > 0.0 {
                self.noise.push((a, b, 4.0 * BOLTZMANN * kelvin * z.re * y.norm_sqr(), label));
            }
        }
    }

    /// Current g (v(plus) - v(minus)) flowing from `from` through the source into `to`.
    pub fn transconductance(&mut self, from: Node, to: Node, plus: Node, minus: Node, g: f64) {
        self.transadmittance(from, to, plus, minus, C::new(g, 0.0));
    }

    /// As transconductance, with a complex g.
    pub fn transadmittance(&mut self, from: Node, to: Node, plus: Node, minus: Node, g: C) {
        self.matrix[from][plus] += g;
        self.matrix[from][minus] -= g;
        self.matrix[to][plus] -= g;
        self.matrix[to][minus] += g;
    }

    /// A three-terminal device given by its common-emitter Y parameters [[y11, y12], [y21, y22]].
    pub fn block(&mut self, base: Node, collector: Node, emitter: Node, y: [[C; 2]; 2]) {
        let rows = [(base, y[0]), (collector, y[1])];
        for (row, [towards_base, towards_collector]) in rows {
            self.matrix[row][base] += towards_base;
            self.matrix[row][collector] += towards_collector;
            self.matrix[row][emitter] -= towards_base + towards_collector;
            self.matrix[emitter][base] -= towards_base;
            self.matrix[emitter][collector] -= towards_collector;
            self.matrix[emitter][emitter] += towards_base + towards_collector;
        }
    }

    /// Shot noise 2 q I between two nodes.
    pub fn shot(&mut self, a: Node, b: Node, current: f64, label: &'static str) {
        self.noise.push((a, b, 2.0 * CHARGE * current.abs(), label));
    }

    /// A white noise current of `density` A^2/Hz between two nodes.
    pub fn current_noise(&mut self, a: Node, b: Node, density: f64, label: &'static str) {
        self.noise.push((a, b, density, label));
    }

    /// Node voltages for a unit current injected into `into` and taken out of `out_of`.
    pub fn solve(&self, into: Node, out_of: Node) -> Vec<C> {
        let size = self.nodes - 1;
        let mut matrix: Vec<Vec<C>> = (1..self.nodes).map(|row| self.matrix[row][1..].to_vec()).collect();
        let mut rhs = vec![C::new(0.0, 0.0); size];
        if into > 0 {
            rhs[into - 1] += 1.0;
        }
        if out_of > 0 {
            rhs[out_of - 1] -= 1.0;
        }

        // elimination with partial pivoting
        for column in 0..size {
            let pivot = (column..size)
                .max_by(|&a, &b| matrix[a][column].norm().total_cmp(&matrix[b][column].norm()))
                .expect("non-empty");
            matrix.swap(column, pivot);
            rhs.swap(column, pivot);
            let head = matrix[column][column];
            assert!(head.norm() > 0.0, "singular network");
            for row in column + 1..size {
                let factor = matrix[row][column] / head;
                if factor.norm() == 0.0 {
                    continue;
                }
                for index in column..size {
                    let value = matrix[column][index];
                    matrix[row][index] -= factor * value;
                }
                let value = rhs[column];
                rhs[row] -= factor * value;
            }
        }

        // back substitution
        let mut voltages = vec![C::new(0.0, 0.0); size];
        for row in (0..size).rev() {
            let mut sum = rhs[row];
            for index in row + 1..size {
                sum -= matrix[row][index] * voltages[index];
            }
            voltages[row] = sum / matrix[row][row];
        }
        let mut all = vec![C::new(0.0, 0.0)];
        all.extend(voltages);
        all
    }

    /// Output noise power density of every generator, where `output` maps node voltages to the output.
    pub fn noise_at(&self, output: &dyn Fn(&[C]) -> C) -> Vec<(&'static str, f64)> {
        self.noise
            .iter()
            .map(|&(a, b, density, label)| {
                let response = output(&self.solve(a, b));
                (label, response.norm_sqr() * density)
            })
            .collect()
    }
}

impl Default for Network {
    fn default() -> Self {
        Self::new()
    }
}

pub fn parallel(a: C, b: C) -> C {
    a * b / (a + b)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn divider() {
        let mut network = Network::new();
        let top = network.node();
        let middle = network.node();
        network.branch(top, middle, C::new(100.0, 0.0), None, "upper");
        network.branch(middle, 0, C::new(300.0, 0.0), None, "lower");
        let voltages = network.solve(top, 0);
        assert!((voltages[top].re - 400.0).abs() < 1e-9);
        assert!((voltages[middle].re - 300.0).abs() < 1e-9);
    }

    #[test]
    fn series_resonance_is_real() {
        let omega = 1e9;
        let mut network = Network::new();
        let port = network.node();
        let inner = network.node();
        network.branch(port, inner, C::new(5.0, omega * 10e-9), Some(T0), "coil");
        network.branch(inner, 0, C::new(0.0, -1.0 / (omega * 100e-12)), None, "cap");
        let z = network.solve(port, 0)[port];
        assert!((z.re - 5.0).abs() < 1e-9 && z.im.abs() < 1e-9, "{z}");
    }

    #[test]
    fn resistor_noise_is_4ktr() {
        // noise current 4kT/R through R itself gives 4kTR
        let mut network = Network::new();
        let top = network.node();
        network.branch(top, 0, C::new(50.0, 0.0), Some(T0), "r");
        let noise = network.noise_at(&|voltages| voltages[top]);
        assert!((noise[0].1 / (4.0 * BOLTZMANN * T0 * 50.0) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn block_of_a_hybrid_pi_equals_its_parts() {
        // Y block against gpi and gm
        let (gpi, gm) = (1e-3, 0.04);
        let build = |as_block: bool| {
            let mut network = Network::new();
            let input = network.node();
            let base = network.node();
            let collector = network.node();
            let emitter = network.node();
            network.branch(input, base, C::new(1000.0, 0.0), None, "source");
            network.branch(collector, 0, C::new(100.0, 0.0), None, "load");
            network.branch(emitter, 0, C::new(10.0, 0.0), None, "degeneration");
            if as_block {
                let y = [[C::new(gpi, 0.0), C::new(0.0, 0.0)], [C::new(gm, 0.0), C::new(0.0, 0.0)]];
                network.block(base, collector, emitter, y);
            } else {
                network.admittance(base, emitter, C::new(gpi, 0.0));
                network.transconductance(collector, emitter, base, emitter, gm);
            }
            network.solve(input, 0)[collector]
        };
        assert!((build(true) - build(false)).norm() < 1e-9, "{} {}", build(true), build(false));
    }

    #[test]
    fn transconductance_direction() {
        // v(out) = -g R v(in)
        let mut network = Network::new();
        let input = network.node();
        let output = network.node();
        network.branch(input, 0, C::new(1.0, 0.0), None, "in");
        network.branch(output, 0, C::new(1000.0, 0.0), None, "load");
        network.transconductance(output, 0, input, 0, 0.01);
        let voltages = network.solve(input, 0);
        assert!((voltages[output].re + 10.0).abs() < 1e-9, "{}", voltages[output]);
    }
}
