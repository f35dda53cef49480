use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};

use crate::kit::Kit;
use crate::leaf::{self, Leaf, Rect};
use crate::lef;
use crate::line::LineShape;
use crate::netlist::{self, LEAF_PORTS};
use crate::tiler::{self, Drawing, Leaves};

#[derive(Debug, Clone)]
pub struct TileArgs {
    pub stages: usize,
    pub interp: usize,
    pub dummies: usize,
    pub out: PathBuf,
    pub kit: Option<String>,
    pub root: PathBuf,
}

impl TileArgs {
    pub fn command(&self) -> String {
        format!(
            "kitlock tile --stages {} --interp {} --dummies {} -o {}",
            self.stages,
            self.interp,
            self.dummies,
            self.out.display()
        )
    }
}

fn gds_of(drawing: &Drawing, leaves: &Leaves) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("line");
    let mut seen: BTreeMap<String, GdsStruct> = BTreeMap::new();
    for leaf in leaves.cells.values() {
        for structure in &leaf.structs {
            match seen.get(&structure.name) {
                Some(known) if known.elems != structure.elems => bail!(
                    "leaf {}: its cell {} differs from another leaf's cell of that name",
                    leaf.name,
                    structure.name
                ),
                Some(_) => {}
                None => {
                    seen.insert(structure.name.clone(), structure.clone());
                }
            }
        }
    }
    if seen.contains_key("line") {
        bail!("a leaf GDS holds a cell named line, the name of the tiled cell");
    }

    // take the dates of the newest leaf cell, not the time of the run, so that the same
    // leaves give the same bytes
    let dates = seen
        .values()
        .map(|structure| &structure.dates)
        .max_by_key(|dates| (dates.modified, dates.accessed))
        .cloned()
        .ok_or_else(|| anyhow!("the leaf GDS hold no cells"))?;
    library.dates = dates.clone();

    let mut top = GdsStruct::new("line");
    top.dates = dates;
    for (name, x, y) in &drawing.placements {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: name.clone(),
            xy: GdsPoint::new(coordinate(*x)?, coordinate(*y)?),
            ..Default::default()
        }));
    }
    for ((layer, datatype), rect) in &drawing.rects {
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: *layer,
            datatype: *datatype,
            xy: corners(rect)?,
            ..Default::default()
        }));
    }
    for (text, (layer, texttype), x, y) in &drawing.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.clone(),
            layer: *layer,
            texttype: *texttype,
            xy: GdsPoint::new(coordinate(*x)?, coordinate(*y)?),
            ..Default::default()
        }));
    }
    library.structs.extend(seen.into_values());
    library.structs.push(top);
    Ok(library)
}

fn coordinate(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| anyhow!("coordinate {value} nm does not fit a GDS file"))
}

fn corners(rect: &Rect) -> Result<Vec<GdsPoint>> {
    let (x1, y1, x2, y2) = (
        coordinate(rect.x1)?,
        coordinate(rect.y1)?,
        coordinate(rect.x2)?,
        coordinate(rect.y2)?,
    );
    Ok(GdsPoint::vec(&[
        (x1, y1),
        (x1, y2),
        (x2, y2),
        (x2, y1),
        (x1, y1),
    ]))
}

/// reads the leaf GDS from the output folder and the leaf schematics from the kit's folder
fn read_leaves(args: &TileArgs, kit: &Kit) -> Result<(Leaves, BTreeMap<String, Vec<String>>)> {
    let facts = kit.tile.as_ref().unwrap();
    let [layer, datatype] = facts.boundary;
    let pin_of: BTreeMap<(i16, i16), ((i16, i16), (i16, i16))> = facts
        .metal
        .iter()
        .map(|metal| {
            (
                (metal.label[0], metal.label[1]),
                (
                    (metal.pin[0], metal.pin[1]),
                    (metal.drawing[0], metal.drawing[1]),
                ),
            )
        })
        .collect();
    let out = args.root.join(&args.out);
    let schematics = args.root.join(&facts.schematics);
    let mut cells = BTreeMap::new();
    let mut ports = BTreeMap::new();
    for (name, wired) in LEAF_PORTS {
        let found = leaf::subckt_ports(&schematics.join(format!("{name}.spice")), name)?;
        let leaf: Leaf = leaf::read_gds(
            &out.join(format!("{name}.gds")),
            name,
            (layer, datatype),
            &pin_of,
        )?;
        for port in wired {
            leaf.pin(port)?;
        }
        ports.insert(name.to_string(), found);
        cells.insert(name.to_string(), leaf);
    }
    Ok((Leaves { cells }, ports))
}

/// builds everything in memory, then writes line.spice, line.gds and line.lef
pub fn run(args: &TileArgs) -> Result<()> {
    let line = LineShape::new(args.stages, args.interp, args.dummies)?;
    let out = args.root.join(&args.out);
    if out.exists() && !out.is_dir() {
        bail!("-o {}: is a file, not a folder", args.out.display());
    }
    let kit_name = match &args.kit {
        Some(kit) => kit.clone(),
        None => args
            .out
            .file_name()
            .and_then(|name| name.to_str())
            .ok_or_else(|| {
                anyhow!(
                    "-o {}: give --kit, the folder does not name one",
                    args.out.display()
                )
            })?
            .to_string(),
    };
    let kit = Kit::load(&args.root, &kit_name)?;
    let Some(facts) = kit.tile.as_ref() else {
        bail!("kit {kit_name}: kits/{kit_name}.toml has no [tile] facts, so its line cannot be tiled yet");
    };
    if !out.is_dir() {
        bail!(
            "-o {}: no such folder; draw the leaf cells into it first",
            args.out.display()
        );
    }

    let (leaves, ports) = read_leaves(args, &kit)?;
    let command = args.command();
    let spice = netlist::write(&line, &ports, &command)?;
    let drawing = tiler::tile(&line, facts, &leaves)?;
    let gds = gds_of(&drawing, &leaves)?;
    let lef_text = lef::write(&drawing, facts, &command)?;

    let targets = [("line.spice", 0), ("line.gds", 1), ("line.lef", 2)];
    let mut written = Vec::new();
    for (name, kind) in targets {
        let temporary = out.join(format!(".{name}.{}", std::process::id()));
        let result = match kind {
            0 => fs::write(&temporary, &spice).map_err(anyhow::Error::from),
            1 => gds
                .save(&temporary)
                .map_err(|err| anyhow!("cannot write the GDS: {err:?}")),
            _ => fs::write(&temporary, &lef_text).map_err(anyhow::Error::from),
        };
        if let Err(err) = result {
            let _ = fs::remove_file(&temporary);
            for (temporary, _) in &written {
                let _ = fs::remove_file(temporary);
            }
            return Err(err.context(format!("cannot write {}", out.join(name).display())));
        }
        written.push((temporary, out.join(name)));
    }
    for (temporary, target) in &written {
        fs::rename(temporary, target)
            .with_context(|| format!("cannot write {}", target.display()))?;
    }

    let area = drawing.width as f64 * drawing.height as f64 / 1e6;
    println!(
        "line: {} stages, {} codes, dummies at each end: {}; {:.3} x {:.3} um, {:.0} um2",
        line.stages,
        line.codes(),
        line.dummies,
        drawing.width as f64 / 1000.0,
        drawing.height as f64 / 1000.0,
        area
    );
    println!(
        "line: {} leaf instances, {} via stacks, startstop branches {:.3} to {:.3} um",
        drawing.placements.len(),
        drawing.stacks,
        drawing.branch_nm.1 as f64 / 1000.0,
        drawing.branch_nm.0 as f64 / 1000.0
    );
    for (name, _) in targets {
        println!("wrote {}", args.out.join(name).display());
    }
    Ok(())
}
