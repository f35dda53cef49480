use std::path::PathBuf;

pub mod codetime;
pub mod figures;
pub mod kit;
pub mod ngspice;
pub mod runtimes;
pub mod spec;

// tiling
pub mod leaf;
pub mod lef;
pub mod line;
pub mod netlist;
pub mod tile;
pub mod tiler;

// sizing
pub mod gmid;
pub mod mismatch;
pub mod passives;
pub mod pelgrom;
pub mod report;
pub mod sizing;
pub mod stage;

/// root is the project folder
#[derive(Debug, Clone)]
pub struct SizeArgs {
    pub kit: String,
    pub spec: PathBuf,
    pub out: Option<PathBuf>,
    pub jobs: Option<usize>,
    pub root: PathBuf,
}

impl SizeArgs {
    /// build/KIT under the root unless given
    pub fn out_dir(&self) -> PathBuf {
        match &self.out {
            Some(out) => self.root.join(out),
            None => self.root.join("build").join(&self.kit),
        }
    }

    /// the number of cores unless given, at least 1
    pub fn workers(&self) -> usize {
        self.jobs
            .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |cores| cores.get()))
            .max(1)
    }
}
