use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsError, GdsLibrary, GdsStruct};

/// Rectangle in database units (nm), x1 < x2 and y1 < y2.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x1: i64,
    pub y1: i64,
    pub x2: i64,
    pub y2: i64,
}

impl Rect {
    pub fn new(x1: i64, y1: i64, x2: i64, y2: i64) -> Rect {
        Rect {
            x1: x1.min(x2),
            y1: y1.min(y2),
            x2: x1.max(x2),
            y2: y1.max(y2),
        }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x + width - width / 2,
            y + height - height / 2,
        )
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x1 - by, self.y1 - by, self.x2 + by, self.y2 + by)
    }

    pub fn width(&self) -> i64 {
        self.x2 - self.x1
    }

    pub fn height(&self) -> i64 {
        self.y2 - self.y1
    }

    pub fn centre_x(&self) -> i64 {
        (self.x1 + self.x2) / 2
    }

    pub fn centre_y(&self) -> i64 {
        (self.y1 + self.y2) / 2
    }

    /// shares area or an edge
    pub fn touches(&self, other: &Rect) -> bool {
        self.x1 <= other.x2 && other.x1 <= self.x2 && self.y1 <= other.y2 && other.y1 <= self.y2
    }

    /// shares area, not only an edge
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x1 < other.x2 && other.x1 < self.x2 && self.y1 < other.y2 && other.y1 < self.y2
    }
}

/// A port of a leaf: its label and the pin shape under the label.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: (i16, i16),
    pub rect: Rect,
    /// the largest drawn rectangle under the label, which the pin shape marks
    pub metal: Rect,
}

/// A leaf cell as its GDS gives it: outline, pins and drawn shapes.
#[derive(Debug, Clone)]
pub struct Leaf {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub pins: Vec<Pin>,
    pub shapes: BTreeMap<(i16, i16), Vec<Rect>>,
    pub structs: Vec<GdsStruct>,
}

impl Leaf {
    pub fn pin(&self, name: &str) -> Result<&Pin> {
        self.pins
            .iter()
            .find(|pin| pin.name == name)
            .ok_or_else(|| anyhow!("leaf {}: no pin {name} in its GDS", self.name))
    }

    /// the drawn rectangles of one layer that touch `start`, directly or through each other
    pub fn connected(&self, layer: (i16, i16), start: Rect) -> Vec<Rect> {
        let rects = self.layer(layer);
        let mut found = vec![start];
        let mut taken = vec![false; rects.len()];
        let mut next = 0;
        while next < found.len() {
            let current = found[next];
            next += 1;
            for (index, rect) in rects.iter().enumerate() {
                if !taken[index] && rect.touches(&current) {
                    taken[index] = true;
                    found.push(*rect);
                }
            }
        }
        found
    }

    /// drawn rectangles of one layer, empty if the cell has none
    pub fn layer(&self, layer: (i16, i16)) -> &[Rect] {
        self.shapes
            .get(&layer)
            .map_or(&[], |rects| rects.as_slice())
    }
}

fn rect_of(points: &[gds21::GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let xs: Vec<i64> = points[..4].iter().map(|point| point.x as i64).collect();
    let ys: Vec<i64> = points[..4].iter().map(|point| point.y as i64).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    let manhattan = points[..4].iter().all(|point| {
        (point.x as i64 == rect.x1 || point.x as i64 == rect.x2)
            && (point.y as i64 == rect.y1 || point.y as i64 == rect.y2)
    });
    manhattan.then_some(rect)
}

/// plain words for the errors of gds21, which prints them as debug dumps
fn gds_fault(err: &GdsError) -> String {
    match err {
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => {
                "it is cut short".to_string()
            }
            _ => inner.to_string(),
        },
        GdsError::RecordLen(length) => format!("a record claims a length of {length} bytes"),
        GdsError::InvalidRecordType(kind) => format!("record type {kind} is not one of GDSII"),
        GdsError::InvalidDataType(kind) => format!("data type {kind} is not one of GDSII"),
        other => format!("{other:?}"),
    }
}

/// reads one leaf GDS; pin_of maps a label layer to its pin layer
pub fn read_gds(
    path: &Path,
    name: &str,
    boundary: (i16, i16),
    pin_of: &BTreeMap<(i16, i16), ((i16, i16), (i16, i16))>,
) -> Result<Leaf> {
    if !path.is_file() {
        bail!(
            "leaf {name}: {} is missing; draw the leaf cells first",
            path.display()
        );
    }
    let size = fs::metadata(path)
        .with_context(|| format!("leaf {name}: cannot read {}", path.display()))?
        .len();
    if size == 0 {
        bail!("leaf {name}: {} is empty", path.display());
    }
    let library = GdsLibrary::load(path).map_err(|err| {
        anyhow!(
            "leaf {name}: {} is not a GDS file: {}",
            path.display(),
            gds_fault(&err)
        )
    })?;
    let db_unit = library.units.db_unit();
    if (db_unit - 1e-9).abs() > 1e-15 {
        bail!(
            "leaf {name}: {} has a database unit of {db_unit} m, the tiler works in 1 nm",
            path.display()
        );
    }
    let top = library
        .structs
        .iter()
        .find(|structure| structure.name == name)
        .ok_or_else(|| anyhow!("leaf {name}: {} has no cell {name}", path.display()))?;

    let mut shapes: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    let mut texts = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(shape) => {
                // only rectangles are read; other polygons stay in the copied cell
                if let Some(rect) = rect_of(&shape.xy) {
                    shapes
                        .entry((shape.layer, shape.datatype))
                        .or_default()
                        .push(rect);
                }
            }
            GdsElement::GdsTextElem(text) => {
                texts.push((
                    text.string.clone(),
                    (text.layer, text.texttype),
                    text.xy.x as i64,
                    text.xy.y as i64,
                ));
            }
            _ => {}
        }
    }

    let outline = shapes.get(&boundary).cloned().unwrap_or_default();
    let [outline] = outline.as_slice() else {
        bail!(
            "leaf {name}: {} needs exactly one outline on layer {}/{}, found {}",
            path.display(),
            boundary.0,
            boundary.1,
            outline.len()
        );
    };
    if outline.x1 != 0 || outline.y1 != 0 {
        bail!("leaf {name}: its outline does not start at the origin");
    }

    let mut pins = Vec::new();
    for (text, label_layer, x, y) in texts {
        let Some((pin_layer, drawing_layer)) = pin_of.get(&label_layer) else {
            continue;
        };
        let inside = |rect: &&Rect| rect.x1 <= x && x <= rect.x2 && rect.y1 <= y && y <= rect.y2;
        let under = shapes
            .get(pin_layer)
            .and_then(|rects| rects.iter().find(inside))
            .ok_or_else(|| {
                anyhow!(
                    "leaf {name}: label {text} at ({x}, {y}) nm has no pin shape on {}/{}",
                    pin_layer.0,
                    pin_layer.1
                )
            })?;
        let metal = shapes
            .get(drawing_layer)
            .and_then(|rects| {
                rects
                    .iter()
                    .filter(inside)
                    .max_by_key(|rect| rect.width() * rect.height())
            })
            .ok_or_else(|| {
                anyhow!("leaf {name}: label {text} at ({x}, {y}) nm is on no drawn metal")
            })?;
        pins.push(Pin {
            name: text.to_lowercase(),
            layer: *pin_layer,
            rect: *under,
            metal: *metal,
        });
    }

    Ok(Leaf {
        name: name.to_string(),
        width: outline.x2,
        height: outline.y2,
        pins,
        shapes,
        structs: library.structs.clone(),
    })
}

/// port names of `.subckt name` in a SPICE file, lower case
pub fn subckt_ports(path: &Path, name: &str) -> Result<Vec<String>> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("leaf {name}: cannot read its schematic {}", path.display()))?;
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let Some(last) = lines.last_mut() else {
                bail!("{}: a continuation line opens the file", path.display());
            };
            last.push(' ');
            last.push_str(rest);
            continue;
        }
        lines.push(line.to_string());
    }

    let mut found = None;
    for line in &lines {
        let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        if words.len() >= 2 && words[0] == ".subckt" && words[1] == name {
            if found.is_some() {
                bail!("{}: subcircuit {name} is defined twice", path.display());
            }
            let ports: Vec<String> = words[2..]
                .iter()
                .take_while(|word| !word.contains('=') && !word.starts_with("params:"))
                .cloned()
                .collect();
            found = Some(ports);
        }
    }
    let ports = found.ok_or_else(|| anyhow!("{}: no subcircuit {name}", path.display()))?;
    if ports.is_empty() {
        bail!("{}: subcircuit {name} has no ports", path.display());
    }
    let ends = lines
        .iter()
        .filter(|line| line.to_lowercase().starts_with(".ends"))
        .count();
    let opens = lines
        .iter()
        .filter(|line| line.to_lowercase().starts_with(".subckt"))
        .count();
    if ends != opens {
        bail!(
            "{}: {opens} .subckt and {ends} .ends cards; the file is cut short or garbled",
            path.display()
        );
    }
    for port in &ports {
        if !port.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!(
                "{}: subcircuit {name} has a port named {port}",
                path.display()
            );
        }
    }
    Ok(ports)
}

#[cfg(test)]
mod tests {
    #[test]
    fn connected_shapes_are_found_through_each_other() {
        let leaf = Leaf {
            name: "series".to_string(),
            width: 10000,
            height: 2000,
            pins: Vec::new(),
            shapes: BTreeMap::from([(
                (70, 20),
                vec![
                    Rect::new(3000, 0, 3300, 1500),
                    Rect::new(1000, 1200, 3000, 1500),
                    Rect::new(800, 1000, 1100, 1800),
                    Rect::new(3600, 0, 3900, 1500),
                ],
            )]),
            structs: Vec::new(),
        };
        let found = leaf.connected((70, 20), Rect::new(3000, 0, 3300, 300));
        assert_eq!(found.len(), 4);
        assert!(found.contains(&Rect::new(800, 1000, 1100, 1800)));
        assert!(!found.contains(&Rect::new(3600, 0, 3900, 1500)));
        assert_eq!(leaf.connected((71, 20), Rect::new(0, 0, 1, 1)).len(), 1);
    }

    use super::*;

    fn write(dir: &Path, name: &str, text: &str) -> std::path::PathBuf {
        let path = dir.join(name);
        fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn reads_ports_with_continuations() {
        let dir = tempdir();
        let path = write(
            &dir,
            "cell.spice",
            "* cell\n.subckt cell a b\n+ c vss\nx1 a b vss res l=1\n.ends\n",
        );
        assert_eq!(subckt_ports(&path, "cell").unwrap(), ["a", "b", "c", "vss"]);
    }

    #[test]
    fn refuses_missing_cut_and_garbled_schematics() {
        let dir = tempdir();
        assert!(subckt_ports(&dir.join("none.spice"), "cell").is_err());
        let cut = write(&dir, "cut.spice", ".subckt cell a b\nx1 a b vss res l=1\n");
        assert!(subckt_ports(&cut, "cell").is_err());
        let other = write(&dir, "other.spice", ".subckt other a b\n.ends\n");
        assert!(subckt_ports(&other, "cell").is_err());
        let garbled = write(&dir, "garbled.spice", ".subckt cell a b(c\n.ends\n");
        assert!(subckt_ports(&garbled, "cell").is_err());
        let twice = write(
            &dir,
            "twice.spice",
            ".subckt cell a\n.ends\n.subckt cell a\n.ends\n",
        );
        assert!(subckt_ports(&twice, "cell").is_err());
    }

    #[test]
    fn rectangles_only_from_closed_manhattan_boundaries() {
        let square = gds21::GdsPoint::vec(&[(0, 0), (0, 10), (20, 10), (20, 0), (0, 0)]);
        assert_eq!(rect_of(&square), Some(Rect::new(0, 0, 20, 10)));
        let open = gds21::GdsPoint::vec(&[(0, 0), (0, 10), (20, 10), (20, 0), (1, 0)]);
        assert_eq!(rect_of(&open), None);
        let slanted = gds21::GdsPoint::vec(&[(0, 0), (5, 10), (20, 10), (20, 0), (0, 0)]);
        assert_eq!(rect_of(&slanted), None);
    }

    fn tempdir() -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!(
            "kitlock-leaf-{}-{:?}",
            std::process::id(),
            std::thread::current().id()
        ));
        fs::create_dir_all(&dir).unwrap();
        dir
    }
}
