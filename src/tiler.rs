use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};

use crate::kit::TileFacts;
use crate::leaf::{Leaf, Rect};
use crate::line::{LineShape, NodeKind};
use crate::netlist::tap_net;

/// nm on the 5 nm grid
pub fn nm(um: f64) -> i64 {
    ((um * 1000.0 / 5.0).round() as i64) * 5
}

fn snap_up(value: i64) -> i64 {
    (value + 4).div_euclid(5) * 5
}

/// A port of the tiled line: its metal (index from met1 = 0) and shapes.
#[derive(Debug, Clone)]
pub struct LinePin {
    pub name: String,
    pub metal: usize,
    pub rects: Vec<Rect>,
}

/// The tiled line: leaf placements, the tiler's own shapes, labels and ports.
#[derive(Debug, Clone, Default)]
pub struct Drawing {
    pub width: i64,
    pub height: i64,
    pub placements: Vec<(String, i64, i64)>,
    pub rects: Vec<((i16, i16), Rect)>,
    pub labels: Vec<(String, (i16, i16), i64, i64)>,
    pub pins: Vec<LinePin>,
    /// longest and shortest STARTSTOP branch from the root to a sampler's d pin
    pub branch_nm: (i64, i64),
    pub stacks: usize,
}

/// the leaf cells the line is made of, by name
pub struct Leaves {
    pub cells: BTreeMap<String, Leaf>,
}

impl Leaves {
    fn get(&self, name: &str) -> Result<&Leaf> {
        self.cells
            .get(name)
            .ok_or_else(|| anyhow!("leaf {name} was not read"))
    }
}

struct Painter<'a> {
    facts: &'a TileFacts,
    drawing: Drawing,
    /// metal shapes of the placed leaves, metal2 and up, for the clearance check
    occupied: Vec<Vec<Rect>>,
    /// shapes of the placed leaves on the bridge layers, in the order of facts.bridge
    bridged: Vec<Vec<Rect>>,
    /// metal pads of the tiler's own via stacks, by metal, which signal routes must also clear
    pads: Vec<Vec<Rect>>,
}

impl<'a> Painter<'a> {
    fn layer(&self, metal: usize) -> (i16, i16) {
        let [layer, datatype] = self.facts.metal[metal].drawing;
        (layer, datatype)
    }

    fn paint(&mut self, metal: usize, rect: Rect) {
        let layer = self.layer(metal);
        self.drawing.rects.push((layer, rect));
    }

    fn place(&mut self, leaf: &Leaf, x: i64, y: i64) {
        self.drawing.placements.push((leaf.name.clone(), x, y));
        for metal in 1..self.facts.metal.len() {
            let [layer, datatype] = self.facts.metal[metal].drawing;
            for rect in leaf.layer((layer, datatype)) {
                self.occupied[metal].push(rect.shifted(x, y));
            }
        }
        for (index, bridge) in self.facts.bridge.iter().enumerate() {
            let [layer, datatype] = bridge.layer;
            for rect in leaf.layer((layer, datatype)) {
                self.bridged[index].push(rect.shifted(x, y));
            }
        }
    }

    /// joins the shapes that face each other across the row edge at y closer than spacing
    fn bridge(&mut self, y: i64) -> Result<()> {
        for (index, bridge) in self.facts.bridge.iter().enumerate() {
            let space = nm(bridge.space_um);
            let shapes = &self.bridged[index];
            let below: Vec<&Rect> = shapes
                .iter()
                .filter(|r| r.y2 <= y && r.y2 > y - space)
                .collect();
            let above: Vec<&Rect> = shapes
                .iter()
                .filter(|r| r.y1 >= y && r.y1 < y + space)
                .collect();
            let mut joins = Vec::new();
            for low in &below {
                for high in &above {
                    let (x1, x2) = (low.x1.max(high.x1), low.x2.min(high.x2));
                    if x2 <= x1 || high.y1 - low.y2 >= space || high.y1 == low.y2 {
                        continue;
                    }
                    if x2 - x1 < nm(bridge.width_um) {
                        bail!(
                            "{} across the row edge at y {:.3} um: shapes overlap by {:.3} um only, narrower than its width",
                            bridge.name,
                            y as f64 / 1000.0,
                            (x2 - x1) as f64 / 1000.0
                        );
                    }
                    joins.push(Rect::new(x1, low.y2, x2, high.y1));
                }
            }
            let [layer, datatype] = bridge.layer;
            for rect in joins {
                self.drawing.rects.push(((layer, datatype), rect));
            }
        }
        Ok(())
    }

    /// fails where a tiler shape comes within spacing of leaf metal that it must not touch
    fn clear(&self, metal: usize, rect: Rect, touching: &[Rect], what: &str) -> Result<()> {
        let space = nm(self.facts.metal[metal].space_um);
        for other in self.occupied[metal].iter().chain(&self.pads[metal]) {
            if touching
                .iter()
                .any(|allowed| allowed.overlaps(other) || allowed == other)
            {
                continue;
            }
            if rect.grown(space).overlaps(other) {
                bail!(
                    "{what}: its {} at ({:.3}, {:.3}) to ({:.3}, {:.3}) um comes within {:.3} um of a leaf's {} at ({:.3}, {:.3}) to ({:.3}, {:.3}) um",
                    self.facts.metal[metal].name,
                    rect.x1 as f64 / 1000.0, rect.y1 as f64 / 1000.0, rect.x2 as f64 / 1000.0, rect.y2 as f64 / 1000.0,
                    space as f64 / 1000.0,
                    self.facts.metal[metal].name,
                    other.x1 as f64 / 1000.0, other.y1 as f64 / 1000.0, other.x2 as f64 / 1000.0, other.y2 as f64 / 1000.0
                );
            }
        }
        Ok(())
    }

    /// square pad of a metal around a cut, large enough for enclosure, width and area
    fn pad(&self, metal: usize, enclosed: i64) -> i64 {
        let rule = &self.facts.metal[metal];
        let area_side = snap_up((rule.area_um2.sqrt() * 1000.0).ceil() as i64);
        enclosed.max(nm(rule.width_um)).max(area_side)
    }

    /// a via stack from metal `from` up to metal `to`, centred on (x, y)
    fn stack(&mut self, x: i64, y: i64, from: usize, to: usize, what: &str) -> Result<()> {
        let mut pads = vec![0; self.facts.metal.len()];
        for level in from..to {
            let via = &self.facts.via[level];
            let size = nm(via.size_um);
            pads[level] = pads[level].max(self.pad(level, size + 2 * nm(via.below_um)));
            pads[level + 1] = pads[level + 1].max(self.pad(level + 1, size + 2 * nm(via.above_um)));
            let [layer, datatype] = via.cut;
            self.drawing
                .rects
                .push(((layer, datatype), Rect::centred(x, y, size, size)));
        }
        for metal in from..=to {
            let rect = Rect::centred(x, y, pads[metal], pads[metal]);
            if metal > from && metal < self.occupied.len() {
                self.clear(metal, rect, &[], what)?;
            }
            self.paint(metal, rect);
            self.pads[metal].push(rect);
        }
        self.drawing.stacks += 1;
        Ok(())
    }

    fn label(&mut self, metal: usize, name: &str, x: i64, y: i64) {
        let [layer, datatype] = self.facts.metal[metal].label;
        self.drawing
            .labels
            .push((name.to_string(), (layer, datatype), x, y));
    }

    /// a port: label and pin shape on the first rect, every rect in the LEF
    fn port(&mut self, metal: usize, name: &str, rects: Vec<Rect>) {
        let first = rects[0];
        let [layer, datatype] = self.facts.metal[metal].pin;
        self.drawing.rects.push(((layer, datatype), first));
        self.label(metal, name, first.centre_x(), first.centre_y());
        self.drawing.pins.push(LinePin {
            name: name.to_string(),
            metal,
            rects,
        });
    }
}

fn check_facts(facts: &TileFacts) -> Result<()> {
    if facts.metal.len() < 5 {
        bail!(
            "kit tile facts: the line needs five metals, the kit names {}",
            facts.metal.len()
        );
    }
    if facts.via.len() != facts.metal.len() - 1 {
        bail!(
            "kit tile facts: {} metals need {} vias, the kit names {}",
            facts.metal.len(),
            facts.metal.len() - 1,
            facts.via.len()
        );
    }
    for (key, value) in [
        ("margin_um", facts.margin_um),
        ("strap_um", facts.strap_um),
        ("track_um", facts.track_um),
        ("tree_pitch_um", facts.tree_pitch_um),
        ("tree_gap_um", facts.tree_gap_um),
    ] {
        if !(value > 0.0 && value.is_finite()) {
            bail!("kit tile facts: {key} must be positive, not {value}");
        }
    }
    Ok(())
}

/// y of a leaf's full-width metal1 rails, as (y1, y2) in the leaf
fn rails(leaf: &Leaf, metal1: (i16, i16)) -> Vec<(i64, i64)> {
    leaf.layer(metal1)
        .iter()
        .filter(|rect| rect.x1 <= 0 && rect.x2 >= leaf.width)
        .map(|rect| (rect.y1, rect.y2))
        .collect()
}

pub fn tile(line: &LineShape, facts: &TileFacts, leaves: &Leaves) -> Result<Drawing> {
    check_facts(facts)?;
    let splitter = leaves.get("splitter")?;
    let dcell = leaves.get("dcell")?;
    let series = leaves.get("series")?;
    let interp = leaves.get("interp")?;
    let shifter = leaves.get("shifter")?;
    let sampler = leaves.get("sampler")?;

    let width = dcell.width;
    if splitter.height != dcell.height {
        bail!(
            "leaf splitter is {} nm high, the dcell {} nm: they must abut in one row",
            splitter.height,
            dcell.height
        );
    }
    for (leaf, ours, theirs) in
        [("outp", "inn"), ("outn", "inp")].map(|(ours, theirs)| (splitter, ours, theirs))
    {
        let (a, b) = (leaf.pin(ours)?.rect, dcell.pin(theirs)?.rect);
        if a.x2 != leaf.width || b.x1 != 0 || a.y1 != b.y1 || a.y2 != b.y2 {
            bail!("leaf splitter: its {ours} pin does not meet the dcell's {theirs} pin at the abutment");
        }
    }
    if series.width != width || (line.interp == 2 && interp.width != width) {
        bail!("leaves series and interp must be as wide as the dcell ({width} nm)");
    }
    if shifter.width != sampler.width {
        bail!("leaves shifter and sampler must be equally wide");
    }
    let column = shifter.width;
    if column * line.interp as i64 > width {
        bail!(
            "{} shifter columns of {column} nm do not fit under a dcell of {width} nm",
            line.interp
        );
    }

    let metal1 = {
        let [layer, datatype] = facts.metal[0].drawing;
        (layer, datatype)
    };
    let margin = nm(facts.margin_um);
    let strap = nm(facts.strap_um);
    let track = nm(facts.track_um);

    // rows from the bottom
    let leaves_in_tree = line.codes();
    let levels = (usize::BITS - (leaves_in_tree - 1).leading_zeros()) as i64;
    let tree_gap = nm(facts.tree_gap_um);
    let tree_pitch = nm(facts.tree_pitch_um);
    let tree_height = 2 * tree_gap + (levels - 1).max(0) * tree_pitch;
    let y_sampler = tree_height;
    let y_shifter = y_sampler + sampler.height;
    let y_line = y_shifter + shifter.height;
    let y_series = y_line + dcell.height;
    let y_interp = y_series + series.height;
    let top = if line.interp == 2 {
        y_interp + interp.height
    } else {
        y_interp
    };

    // columns: each shifter's input sits under its code route
    let x0 = margin + splitter.width;
    let cell_x = |cell: usize| x0 + cell as i64 * width;
    let even_x = series.pin("b")?.rect.centre_x();
    let odd_x = if line.interp == 2 {
        width / 2 + interp.pin("mid")?.rect.centre_x()
    } else {
        0
    };
    let route_x = |node: usize| match line.node_kind(node) {
        NodeKind::Tap(cell) => cell_x(cell) + even_x,
        NodeKind::Mid(pair) => cell_x(pair) + odd_x,
    };
    let input = shifter.pin("in")?.metal;
    let columns: Vec<i64> = (0..line.nodes())
        .map(|node| route_x(node) - input.centre_x())
        .collect();
    for pair in columns.windows(2) {
        if pair[1] - pair[0] < column {
            bail!(
                "the code routes fall {} nm apart, closer than a shifter column",
                pair[1] - pair[0]
            );
        }
    }
    if columns[0] < margin {
        bail!("the first shifter column starts left of the line");
    }
    let line_end = cell_x(line.cells());
    let right = line_end.max(columns[columns.len() - 1] + column) + margin;

    let mut painter = Painter {
        facts,
        drawing: Drawing {
            width: right,
            height: top,
            ..Drawing::default()
        },
        occupied: vec![Vec::new(); facts.metal.len()],
        bridged: vec![Vec::new(); facts.bridge.len()],
        pads: vec![Vec::new(); facts.metal.len()],
    };

    // leaves
    painter.place(splitter, margin, y_line);
    for cell in 0..line.cells() {
        painter.place(dcell, cell_x(cell), y_line);
        painter.place(series, cell_x(cell), y_series);
    }
    for pair in 0..line.pairs() {
        painter.place(interp, cell_x(pair) + width / 2, y_interp);
    }
    for &x in &columns {
        painter.place(shifter, x, y_shifter);
        painter.place(sampler, x, y_sampler);
    }

    // leaves that abut across a row edge, joined where their shapes fall closer than spacing
    for y in [y_shifter, y_line, y_series, y_interp] {
        painter.bridge(y)?;
    }

    // rails across gaps between columns
    for pair in columns.windows(2) {
        let (from, to) = (pair[0] + column, pair[1]);
        if to > from {
            for (leaf, y) in [(shifter, y_shifter), (sampler, y_sampler)] {
                for (y1, y2) in rails(leaf, metal1) {
                    painter.paint(0, Rect::new(from, y + y1, to, y + y2));
                }
            }
        }
    }

    // supply straps on metal4, vss spines at both ends
    let spine_left = Rect::new(margin / 2 - strap / 3, 0, margin / 2 + strap / 3, 0);
    let spine_right = spine_left.shifted(right - margin, 0);
    let sampler_vss = sampler.pin("vss")?.rect;
    let y_vss_low = y_sampler + sampler_vss.centre_y();
    let vss_low = Rect::new(
        spine_left.x1,
        y_vss_low - strap / 2,
        spine_right.x2,
        y_vss_low + strap / 2,
    );
    let vss_high = Rect::new(
        spine_left.x1,
        y_line - strap / 2,
        spine_right.x2,
        y_line + strap / 2,
    );
    let columns_end = columns[columns.len() - 1] + column;
    let vdd = Rect::new(
        columns[0],
        y_shifter - strap / 2,
        columns_end,
        y_shifter + strap / 2,
    );
    if vdd.x1 - spine_left.x2 < nm(facts.metal[3].space_um)
        || spine_right.x1 - vdd.x2 < nm(facts.metal[3].space_um)
    {
        bail!("the vdd strap runs into a vss spine; widen the margin");
    }

    // band rails reach the spines on metal1, and stacks join them
    let mut band_rails = vec![(series.pin("vss")?.rect, y_series, cell_x(0), line_end)];
    if line.interp == 2 {
        band_rails.push((
            interp.pin("vss")?.rect,
            y_interp,
            cell_x(0) + width / 2,
            cell_x(line.cells() - 1) + width / 2,
        ));
    }
    // rails that abut (the series rail on top, the interp rail at the bottom) get one stack
    let mut spine_top = vss_high.y2;
    let mut extensions: Vec<(i64, i64)> = Vec::new();
    for (rail, y, start, end) in band_rails {
        let (y1, y2) = (y + rail.y1, y + rail.y2);
        painter.paint(0, Rect::new(spine_left.x1, y1, start, y2));
        painter.paint(0, Rect::new(end, y1, spine_right.x2, y2));
        match extensions
            .iter_mut()
            .find(|(low, high)| y1 <= *high && y2 >= *low)
        {
            Some(joined) => *joined = (joined.0.min(y1), joined.1.max(y2)),
            None => extensions.push((y1, y2)),
        }
    }
    for (y1, y2) in extensions {
        for spine in [spine_left, spine_right] {
            painter.stack(spine.centre_x(), (y1 + y2) / 2, 0, 3, "vss spine")?;
        }
        spine_top = spine_top.max(y2 + strap / 2);
    }
    let spine_left = Rect::new(spine_left.x1, vss_low.y1, spine_left.x2, spine_top);
    let spine_right = Rect::new(spine_right.x1, vss_low.y1, spine_right.x2, spine_top);
    for rect in [vss_low, vss_high, vdd, spine_left, spine_right] {
        painter.paint(3, rect);
    }

    // vctrl strap on metal5, fed on every dcell rail and every shifter rail
    let dcell_vctrl = dcell.pin("vctrl")?.rect;
    let shifter_vctrl = shifter.pin("vctrl")?.rect;
    let stacks = &facts.stacks;
    let vctrl = Rect::new(
        margin,
        y_shifter + shifter_vctrl.centre_y() - nm(1.0),
        right - margin,
        y_line + dcell_vctrl.centre_y() + nm(1.0),
    );
    painter.paint(4, vctrl);
    for cell in 0..line.cells() {
        let x = cell_x(cell) + nm(stacks.dcell_vctrl_x_um);
        painter.stack(x, y_line + dcell_vctrl.centre_y(), 0, 4, "vctrl feed")?;
    }
    for &x in &columns {
        painter.stack(
            x + nm(stacks.shifter_vctrl_x_um),
            y_shifter + shifter_vctrl.centre_y(),
            0,
            4,
            "shifter vctrl stack",
        )?;
        painter.stack(x + nm(stacks.shifter_vss_x_um), y_line, 0, 3, "vss stack")?;
        painter.stack(
            x + nm(stacks.shifter_vdd_x_um),
            y_shifter,
            0,
            3,
            "vdd stack",
        )?;
        painter.stack(
            x + nm(stacks.sampler_vss_x_um),
            y_vss_low,
            0,
            3,
            "sampler vss stack",
        )?;
    }

    // code routes on metal3, from the band down to each shifter input
    let via2 = &facts.via[1];
    let cut2 = nm(via2.size_um);
    let series_b = series.pin("b")?.metal;
    for node in 0..line.nodes() {
        let x = route_x(node);
        let (leaf, pin, y_pin) = match line.node_kind(node) {
            NodeKind::Tap(_) => (series, series_b, y_series),
            NodeKind::Mid(_) => (interp, interp.pin("mid")?.metal, y_interp),
        };
        let y_via = y_shifter + input.y2 - nm(0.25);
        let route = Rect::new(
            x - track / 2,
            y_via - track / 2,
            x + track / 2,
            y_pin + pin.y2,
        );
        let (dx, dy) = (x - pin.centre_x(), y_pin);
        let landing: Vec<Rect> = leaf
            .connected(painter.layer(2), pin)
            .iter()
            .map(|rect| rect.shifted(dx, dy))
            .collect();
        painter.clear(2, route, &landing, &format!("code route of node {node}"))?;
        painter.paint(2, route);
        painter.drawing.rects.push((
            (via2.cut[0], via2.cut[1]),
            Rect::centred(x, y_via, cut2, cut2),
        ));
        let pad = cut2 + 2 * nm(via2.below_um);
        painter.paint(1, Rect::centred(x, y_via, pad.min(input.width()), pad));
        let name = line.node_net(node);
        painter.label(2, &name, x, (y_via + y_line + dcell.height) / 2);
    }

    // taps and shifter outputs get labels of their schematic names
    let tap_pin = series.pin("a")?.metal;
    for cell in 0..line.cells() {
        let x = cell_x(cell) + tap_pin.centre_x();
        painter.label(1, &tap_net(cell), x, y_series + tap_pin.centre_y());
    }
    let output = shifter.pin("out")?.metal;
    for (node, &x) in columns.iter().enumerate() {
        let name = line.shifted_net(node);
        if name.starts_with('s') {
            painter.label(
                1,
                &name,
                x + output.centre_x(),
                y_shifter + output.centre_y(),
            );
        }
    }

    // first and last code come up to a metal3 pin over the widest piece of their shifter's
    // output. A route to the edge of the line would load those two shifters alone, which
    // moved code 0 by 79 ps and code 64 by 265 ps in the first line bench.
    let metal3_pad = painter.pad(2, cut2 + 2 * nm(via2.above_um));
    let strip = shifter
        .connected(painter.layer(1), output)
        .into_iter()
        .max_by_key(|rect| (rect.width(), rect.y1))
        .ok_or_else(|| anyhow!("leaf shifter: no metal2 under its out pin"))?;
    let enclosure = cut2 + 2 * nm(via2.below_um);
    if strip.width() < enclosure || strip.height() < cut2 + 2 * nm(0.04) {
        bail!("leaf shifter: its out metal2 has no piece wide enough for a via2");
    }
    for code in [0, line.codes()] {
        let node = line.first_code_node() + code;
        let x = columns[node] + strip.centre_x();
        let y = y_shifter + strip.centre_y();
        painter
            .drawing
            .rects
            .push(((via2.cut[0], via2.cut[1]), Rect::centred(x, y, cut2, cut2)));
        painter.paint(
            1,
            Rect::new(
                x - enclosure / 2,
                y_shifter + strip.y1,
                x + enclosure / 2,
                y_shifter + strip.y2,
            ),
        );
        let pad = Rect::centred(x, y, metal3_pad, metal3_pad);
        painter.clear(2, pad, &[], &format!("code{code} pin"))?;
        painter.paint(2, pad);
        painter.port(2, &format!("code{code}"), vec![pad]);
    }

    // hits leave at the bottom; dummy samplers hold d at vss
    let hit = sampler.pin("hit")?.metal;
    let d = sampler.pin("d")?.metal;
    if d.y1 > sampler_vss.centre_y() - nm(0.16) || d.y2 < sampler_vss.centre_y() + nm(0.16) {
        bail!("leaf sampler: its d pin does not cross its vss rail, so a dummy sampler cannot hold d there");
    }
    let via1 = &facts.via[0];
    let mut hits = Vec::new();
    let mut tree_leaves = Vec::new();
    for (node, &x) in columns.iter().enumerate() {
        match line.samples(node) {
            Some(code) => {
                let hx = x + hit.centre_x();
                let wire = Rect::new(
                    hx - hit.width() / 2,
                    0,
                    hx + hit.width() / 2,
                    y_sampler + hit.y2,
                );
                painter.paint(1, wire);
                hits.push((code, Rect::new(wire.x1, 0, wire.x2, track)));
                tree_leaves.push(x + d.centre_x());
            }
            None => {
                let size = nm(via1.size_um);
                painter.drawing.rects.push((
                    (via1.cut[0], via1.cut[1]),
                    Rect::centred(
                        x + d.centre_x(),
                        y_sampler + sampler_vss.centre_y(),
                        size,
                        size,
                    ),
                ));
            }
        }
    }
    for (code, rect) in hits {
        painter.port(1, &format!("hit{code}"), vec![rect]);
    }

    // startstop tree: leaves paired level by level, metal3 across and metal2 down
    let stub = d.width();
    let mut nodes: Vec<(i64, i64)> = tree_leaves.iter().map(|&x| (x, y_sampler + d.y2)).collect();
    let mut lengths: Vec<i64> = vec![0; nodes.len()];
    let mut members: Vec<Vec<usize>> = (0..nodes.len()).map(|leaf| vec![leaf]).collect();
    let mut level = 0;
    while nodes.len() > 1 {
        level += 1;
        let y = y_sampler - tree_gap - (level - 1) * tree_pitch;
        let mut next = Vec::new();
        let mut next_members = Vec::new();
        for (chunk, group) in nodes.chunks(2).zip(members.chunks(2)) {
            for &(x, from) in chunk {
                painter.paint(
                    1,
                    Rect::new(
                        x - stub / 2,
                        y - cut2 / 2 - nm(via2.below_um),
                        x + stub / 2,
                        from,
                    ),
                );
            }
            let joined: Vec<usize> = group.iter().flatten().copied().collect();
            if let [(left, from_left), (right_x, from_right)] = chunk {
                let centre = ((left + right_x) / 2).div_euclid(5) * 5;
                painter.paint(
                    2,
                    Rect::new(
                        left - track / 2,
                        y - track / 2,
                        right_x + track / 2,
                        y + track / 2,
                    ),
                );
                for (x, from, branch) in [
                    (*left, *from_left, &group[0]),
                    (*right_x, *from_right, &group[1]),
                ] {
                    painter
                        .drawing
                        .rects
                        .push(((via2.cut[0], via2.cut[1]), Rect::centred(x, y, cut2, cut2)));
                    for &leaf in branch {
                        lengths[leaf] += (from - y) + (x - centre).abs();
                    }
                }
                painter.drawing.rects.push((
                    (via2.cut[0], via2.cut[1]),
                    Rect::centred(centre, y, cut2, cut2),
                ));
                next.push((centre, y + cut2 / 2 + nm(via2.below_um)));
            } else {
                let (x, from) = chunk[0];
                for &leaf in &group[0] {
                    lengths[leaf] += from - y;
                }
                next.push((x, y + cut2 / 2 + nm(via2.below_um)));
            }
            next_members.push(joined);
        }
        nodes = next;
        members = next_members;
    }
    let (root_x, root_from) = nodes[0];
    painter.paint(
        1,
        Rect::new(root_x - stub / 2, 0, root_x + stub / 2, root_from),
    );
    for length in lengths.iter_mut() {
        *length += root_from;
    }
    painter.port(
        1,
        "startstop",
        vec![Rect::new(root_x - stub / 2, 0, root_x + stub / 2, track)],
    );
    let longest = lengths.iter().copied().max().unwrap_or(0);
    let shortest = lengths.iter().copied().min().unwrap_or(0);

    // rstn and clkref reach the left edge on metal1
    let rstn = sampler.pin("rstn")?.metal;
    let rstn_wire = Rect::new(0, y_sampler + rstn.y1, columns[0], y_sampler + rstn.y2);
    painter.paint(0, rstn_wire);
    painter.port(
        0,
        "rstn",
        vec![Rect::new(0, rstn_wire.y1, track, rstn_wire.y2)],
    );
    let clkref = splitter.pin("clkref")?.metal;
    let clkref_wire = Rect::new(
        0,
        y_line + clkref.y1,
        margin + clkref.x2,
        y_line + clkref.y2,
    );
    painter.paint(0, clkref_wire);
    painter.port(
        0,
        "clkref",
        vec![Rect::new(0, clkref_wire.y1, track, clkref_wire.y2)],
    );

    // supplies
    painter.port(4, "vctrl", vec![vctrl]);
    painter.port(3, "vdd", vec![vdd]);
    painter.port(3, "vss", vec![vss_high, vss_low, spine_left, spine_right]);

    // outline
    let [layer, datatype] = facts.boundary;
    painter
        .drawing
        .rects
        .push(((layer, datatype), Rect::new(0, 0, right, top)));
    painter.drawing.branch_nm = (longest, shortest);
    Ok(painter.drawing)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snaps_to_the_five_nanometre_grid() {
        assert_eq!(nm(15.35), 15350);
        assert_eq!(nm(0.0025), 5);
        assert_eq!(nm(0.0024), 0);
        assert_eq!(snap_up(331), 335);
        assert_eq!(snap_up(330), 330);
    }

    fn sky130_facts() -> TileFacts {
        let text =
            std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/kits/sky130A.toml"))
                .unwrap();
        let kit: toml::Value = toml::from_str(&text).unwrap();
        kit["tile"].clone().try_into().unwrap()
    }

    fn painter<'a>(facts: &'a TileFacts, shapes: &[Rect]) -> Painter<'a> {
        let mut painter = Painter {
            facts,
            drawing: Drawing::default(),
            occupied: vec![Vec::new(); facts.metal.len()],
            bridged: vec![Vec::new(); facts.bridge.len()],
            pads: vec![Vec::new(); facts.metal.len()],
        };
        // the tap layer comes first among the bridges
        painter.bridged[0] = shapes.to_vec();
        painter
    }

    fn bridges(painter: &Painter<'_>) -> Vec<Rect> {
        let [layer, datatype] = painter.facts.bridge[0].layer;
        painter
            .drawing
            .rects
            .iter()
            .filter(|(key, _)| *key == (layer, datatype))
            .map(|(_, rect)| *rect)
            .collect()
    }

    #[test]
    fn strips_closer_than_spacing_are_joined_over_their_common_width() {
        let facts = sky130_facts();
        assert_eq!(facts.bridge[0].name, "tap");
        // the shifter's and the dcell's tap strips, 0.19 um apart across the row edge at y = 0
        let low = Rect::new(1000, -385, 9000, -95);
        let high = Rect::new(0, 95, 12000, 385);
        for shapes in [[low, high], [high, low]] {
            let mut painter = painter(&facts, &shapes);
            painter.bridge(0).unwrap();
            assert_eq!(bridges(&painter), vec![Rect::new(1000, -95, 9000, 95)]);
        }
    }

    #[test]
    fn strips_at_spacing_are_left_apart() {
        let facts = sky130_facts();
        let mut painter = painter(
            &facts,
            &[Rect::new(0, -425, 9000, -135), Rect::new(0, 135, 9000, 425)],
        );
        painter.bridge(0).unwrap();
        assert!(bridges(&painter).is_empty());
        let mut painter = painter_just_inside(&facts);
        painter.bridge(0).unwrap();
        assert_eq!(bridges(&painter).len(), 1);
    }

    fn painter_just_inside(facts: &TileFacts) -> Painter<'_> {
        painter(
            facts,
            &[Rect::new(0, -425, 9000, -135), Rect::new(0, 130, 9000, 425)],
        )
    }

    #[test]
    fn a_bridge_narrower_than_its_layer_is_refused() {
        let facts = sky130_facts();
        let mut painter = painter(
            &facts,
            &[Rect::new(0, -385, 1000, -95), Rect::new(900, 95, 5000, 385)],
        );
        let error = painter.bridge(0).unwrap_err().to_string();
        assert!(error.contains("overlap by 0.100 um only"), "{error}");
    }

    #[test]
    fn pads_meet_the_area_rule() {
        assert_eq!(snap_up((0.24_f64.sqrt() * 1000.0).ceil() as i64), 490);
    }
}
