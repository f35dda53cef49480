use anyhow::{bail, Result};

/// Shape of the line that `kitlock tile` builds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct LineShape {
    pub stages: usize,
    pub interp: usize,
    pub dummies: usize,
}

/// far beyond any line of this family, and small enough that a mistyped count is refused
/// before the drawing is built in memory
pub const MAX_STAGES: usize = 256;
pub const MAX_DUMMIES: usize = 8;

impl LineShape {
    pub fn new(stages: usize, interp: usize, dummies: usize) -> Result<LineShape> {
        if stages < 2 {
            bail!("--stages {stages}: a line needs at least 2 stages");
        }
        if stages > MAX_STAGES {
            bail!("--stages {stages}: the tiler draws at most {MAX_STAGES} stages");
        }
        if interp != 1 && interp != 2 {
            bail!("--interp {interp}: a tap is split into 1 or 2 codes, nothing else is drawn");
        }
        if dummies < 1 {
            bail!("--dummies {dummies}: each end of the line needs at least 1 dummy");
        }
        if dummies > MAX_DUMMIES {
            bail!("--dummies {dummies}: the tiler draws at most {MAX_DUMMIES} dummies at each end");
        }
        Ok(LineShape {
            stages,
            interp,
            dummies,
        })
    }

    /// line cells, dummies included
    pub fn cells(&self) -> usize {
        self.stages + 2 * self.dummies
    }

    /// interpolation pairs, one between every two neighbouring cells
    pub fn pairs(&self) -> usize {
        if self.interp == 2 {
            self.cells() - 1
        } else {
            0
        }
    }

    /// nodes that carry a shifter: every tap, and every pair midpoint
    pub fn nodes(&self) -> usize {
        self.cells() + self.pairs()
    }

    /// codes that a sampler reads; one more code node ends the line
    pub fn codes(&self) -> usize {
        self.stages * self.interp
    }

    /// node of code 0 (tap 0, the output of the last pre-dummy)
    pub fn first_code_node(&self) -> usize {
        (self.dummies - 1) * self.interp
    }

    /// the code that node j carries, if it is one of codes 0 to codes()
    pub fn code_of_node(&self, node: usize) -> Option<usize> {
        let first = self.first_code_node();
        (node >= first && node - first <= self.codes()).then(|| node - first)
    }

    /// node j is a tap (cell index) or a pair midpoint (pair index)
    pub fn node_kind(&self, node: usize) -> NodeKind {
        if node % self.interp == 0 {
            NodeKind::Tap(node / self.interp)
        } else {
            NodeKind::Mid(node / self.interp)
        }
    }

    /// node that a sampler reads with STARTSTOP; the others carry dummy samplers
    pub fn samples(&self, node: usize) -> Option<usize> {
        self.code_of_node(node).filter(|code| *code < self.codes())
    }

    pub fn node_net(&self, node: usize) -> String {
        match self.code_of_node(node) {
            Some(code) => format!("c{code}"),
            None => format!("e{node}"),
        }
    }

    /// shifter output: a port for the first and last code, which feed the phase detector
    pub fn shifted_net(&self, node: usize) -> String {
        match self.code_of_node(node) {
            Some(code) if code == 0 || code == self.codes() => format!("code{code}"),
            _ => format!("s{node}"),
        }
    }

    pub fn hit_net(&self, node: usize) -> String {
        match self.samples(node) {
            Some(code) => format!("hit{code}"),
            None => format!("h{node}"),
        }
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![
            "clkref".to_string(),
            "startstop".to_string(),
            "rstn".to_string(),
            "code0".to_string(),
            format!("code{}", self.codes()),
        ];
        ports.extend((0..self.codes()).map(|code| format!("hit{code}")));
        ports.extend(["vctrl", "vdd", "vss"].map(String::from));
        ports
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum NodeKind {
    Tap(usize),
    Mid(usize),
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_what_cannot_be_built() {
        assert!(LineShape::new(1, 2, 2).is_err());
        assert!(LineShape::new(2, 2, 1).is_ok());
        assert!(LineShape::new(32, 0, 2).is_err());
        assert!(LineShape::new(32, 3, 2).is_err());
        assert!(LineShape::new(32, 2, 0).is_err());
    }

    #[test]
    fn tof64_line_counts() {
        let line = LineShape::new(32, 2, 2).unwrap();
        assert_eq!(line.cells(), 36);
        assert_eq!(line.pairs(), 35);
        assert_eq!(line.nodes(), 71);
        assert_eq!(line.codes(), 64);
        assert_eq!(line.first_code_node(), 2);
        assert_eq!(line.code_of_node(2), Some(0));
        assert_eq!(line.code_of_node(66), Some(64));
        assert_eq!(line.code_of_node(67), None);
        assert_eq!(line.code_of_node(1), None);
        assert_eq!(line.samples(65), Some(63));
        assert_eq!(line.samples(66), None);
        assert_eq!(line.node_kind(66), NodeKind::Tap(33));
        assert_eq!(line.node_kind(69), NodeKind::Mid(34));
        assert_eq!(line.shifted_net(2), "code0");
        assert_eq!(line.shifted_net(66), "code64");
        assert_eq!(line.shifted_net(3), "s3");
        assert_eq!(line.ports().len(), 5 + 64 + 3);
    }

    #[test]
    fn without_interpolation_the_taps_are_the_codes() {
        let line = LineShape::new(4, 1, 1).unwrap();
        assert_eq!(line.nodes(), 6);
        assert_eq!(line.first_code_node(), 0);
        assert_eq!(line.code_of_node(4), Some(4));
        assert_eq!(line.samples(4), None);
        assert_eq!(line.node_kind(3), NodeKind::Tap(3));
    }
}
