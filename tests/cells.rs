use std::path::PathBuf;

use praxsize::blocks::read_designs;
use praxsize::cells::{edge, GuardRing, Mirror, Mos, Pair, Polarity, Resistor};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::kit::layers::{Layer, Metal};
use praxsize::views::{Cell, CellViews, Layout, Rect, Transform};

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), KIT_NAME).unwrap()
}

fn pair(polarity: Polarity, w: i64, fingers: u32) -> Pair {
    Pair { name: "pair".into(), polarity, w, l: 1000, fingers, rows: 1 }
}

#[test]
fn every_shape_is_on_the_grid() {
    let kit = kit();
    let cells: Vec<Box<dyn CellViews>> = vec![
        Box::new(pair(Polarity::N, 10_000, 4)),
        Box::new(pair(Polarity::P, 12_000, 8)),
        Box::new(Pair { rows: 2, ..pair(Polarity::N, 20_000, 8) }),
        Box::new(Mos { name: "m".into(), polarity: Polarity::N, w: 7_500, l: 450, fingers: 3, dummies: true }),
        Box::new(Mos { name: "m".into(), polarity: Polarity::P, w: 2_000, l: 400, fingers: 1, dummies: false }),
        Box::new(GuardRing { polarity: Polarity::P, inner: Rect::new(0, 0, 3_005, 2_015), net: "vdd".into() }),
    ];
    for cell in cells {
        let layout = cell.layout(&kit).unwrap();
        layout.check_grid(kit.grid()).unwrap();
        let moved = Cell::leaf(&kit, cell.as_ref()).unwrap();
        moved.layout.check_grid(kit.grid()).unwrap();
        assert_eq!(moved.bbox().map(|b| (b.x0, b.y0)), Some((0, 0)));
    }
}

#[test]
fn pair_devices_have_equal_drawn_size_and_one_centroid() {
    let kit = kit();
    for (fingers, rows) in [(4, 1), (8, 1), (8, 2), (16, 2)] {
        let pair = Pair { rows, ..pair(Polarity::N, 2_500 * fingers as i64, fingers) };
        let gates = pair.channels(&kit).unwrap();
        let (ga, gb) = ("ga", "gb");
        for net in [ga, gb] {
            let own: Vec<&Rect> = gates.iter().filter(|(n, _)| *n == net).map(|(_, r)| r).collect();
            assert_eq!(own.len(), fingers as usize);
            assert!(own.iter().all(|r| r.width() == pair.l && r.height() == pair.w / fingers as i64));
        }
        let centroid = |net: &str| -> (i64, i64) {
            let own: Vec<&Rect> = gates.iter().filter(|(n, _)| *n == net).map(|(_, r)| r).collect();
            let x: i64 = own.iter().map(|r| r.x0 + r.x1).sum();
            let y: i64 = own.iter().map(|r| r.y0 + r.y1).sum();
            (x / own.len() as i64, y / own.len() as i64)
        };
        assert_eq!(centroid(ga), centroid(gb), "{fingers} fingers in {rows} rows");
    }
}

#[test]
fn second_row_is_cross_coupled() {
    let p = Pair { rows: 2, ..pair(Polarity::P, 20_000, 8) };
    assert_eq!(p.units(0), ['A', 'B', 'B', 'A']);
    assert_eq!(p.units(1), ['B', 'A', 'A', 'B']);
}

#[test]
fn pair_netlist_and_layout_follow_the_same_struct() {
    let kit = kit();
    let narrow = pair(Polarity::P, 8_000, 4);
    let wide = pair(Polarity::P, 12_000, 4);
    let width_of = |p: &Pair| p.devices(&kit).unwrap()[0].params[0].1.clone();
    assert_eq!(width_of(&narrow), "8u");
    assert_eq!(width_of(&wide), "12u");
    let activ_height = |p: &Pair| p.layout(&kit).unwrap().on(Layer::Activ).next().unwrap().height();
    assert_eq!(activ_height(&narrow), 2_000);
    assert_eq!(activ_height(&wide), 3_000);
    let cell = Cell::leaf(&kit, &narrow).unwrap();
    assert_eq!(cell.port_names(), ["ga", "gb", "da", "db", "s", "vdd"]);
    let pins: Vec<String> = narrow.layout(&kit).unwrap().pins.iter().map(|p| p.name.clone()).collect();
    for port in cell.port_names() {
        assert!(pins.iter().any(|pin| pin == port), "port {port} has no pin");
    }
}

#[test]
fn pair_refuses_fingers_that_break_the_centroid() {
    let kit = kit();
    for fingers in [0, 2, 6] {
        assert!(pair(Polarity::N, 12_000, fingers).layout(&kit).is_err(), "{fingers} fingers");
    }
    let uneven_rows = Pair { rows: 2, ..pair(Polarity::N, 12_000, 4) };
    assert!(uneven_rows.layout(&kit).is_err(), "4 fingers cannot fill two ABBA rows");
    let three_rows = Pair { rows: 3, ..pair(Polarity::N, 24_000, 12) };
    assert!(three_rows.devices(&kit).is_err());
    let short = Pair { l: 400, ..pair(Polarity::N, 10_000, 4) };
    assert!(short.devices(&kit).is_err(), "0.4 um is below the thick-oxide nmos minimum");
    let off_grid = pair(Polarity::N, 10_002, 4);
    assert!(off_grid.devices(&kit).is_err());
}

#[test]
fn a_changed_rule_value_moves_the_drawn_spacing() {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let original = kit.root.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    let text = std::fs::read_to_string(original).unwrap();
    let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
    value["drc_rules"]["M1_b"] = serde_json::json!(0.28);
    let edited = folder.path().join("rules.json");
    std::fs::write(&edited, value.to_string()).unwrap();
    let wider = kit.clone().with_rule_file(&edited).unwrap();

    let pad_bottom = |kit: &Kit| {
        let p = pair(Polarity::N, 10_000, 4);
        let mut layout = Layout::default();
        let drawn = p.row(2_500, 0).draw(kit, &mut layout).unwrap();
        drawn.gate_pads[1].y0 - drawn.activ.y1
    };
    assert_eq!(pad_bottom(&wider) - pad_bottom(&kit), 100);
}

#[test]
fn mos_netlist_carries_its_size_and_dummies() {
    let kit = kit();
    let mos = Mos { name: "m".into(), polarity: Polarity::N, w: 6_000, l: 500, fingers: 2, dummies: true };
    let devices = mos.devices(&kit).unwrap();
    assert_eq!(devices.len(), 3);
    assert_eq!(devices[0].params[..3], [("w".into(), "6u".into()), ("l".into(), "0.5u".into()), ("ng".into(), "2".into())]);
    assert!(devices[1..].iter().all(|d| d.nets == ["s", "vss", "s", "vss"]));
    let odd = Mos { fingers: 3, w: 6_000, ..mos.clone() };
    assert_eq!(odd.devices(&kit).unwrap()[2].nets, ["d", "vss", "d", "vss"]);
    let short = Mos { l: 300, ..mos };
    assert!(short.layout(&kit).is_err());
}

/// Devices with dummies in both polarities, with odd and even finger counts.
fn mos_with_dummies() -> Vec<Mos> {
    let mut cells = Vec::new();
    for polarity in [Polarity::N, Polarity::P] {
        for fingers in [1, 2, 3, 4] {
            cells.push(Mos { name: "m".into(), polarity, w: 3_000 * fingers as i64, l: 500, fingers, dummies: true });
        }
    }
    cells
}

#[test]
fn every_dummy_gate_sits_on_the_off_rail() {
    let kit = kit();
    for mos in mos_with_dummies() {
        let body = mos.polarity.body();
        let devices = mos.devices(&kit).unwrap();
        let dummies: Vec<_> = devices.iter().filter(|device| device.name.starts_with("XMD")).collect();
        assert_eq!(dummies.len(), 2);
        // the row ends on a drain after an odd finger count
        let right = if mos.fingers % 2 == 1 { "d" } else { "s" };
        for (dummy, net) in dummies.iter().zip(["s", right]) {
            assert_eq!(dummy.nets, [net, body, net, body], "{} of {:?} in {} fingers", dummy.name, mos.polarity, mos.fingers);
        }
    }
}

fn touches(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    across >= 0 && along >= 0 && across + along > 0
}

/// The Metal1 shapes joined to `start` through shapes that overlap or share an edge.
fn metal1_net(layout: &Layout, start: &Rect) -> Vec<Rect> {
    let metal: Vec<Rect> = layout.on(Layer::Metal1).copied().collect();
    let mut reached: Vec<bool> = metal.iter().map(|rect| touches(rect, start)).collect();
    let mut grown = true;
    while grown {
        grown = false;
        for index in 0..metal.len() {
            if !reached[index] && (0..metal.len()).any(|other| reached[other] && touches(&metal[index], &metal[other])) {
                reached[index] = true;
                grown = true;
            }
        }
    }
    metal.into_iter().zip(reached).filter(|(_, on)| *on).map(|(rect, _)| rect).collect()
}

#[test]
fn dummy_gates_reach_the_tie_ring_on_metal1_alone() {
    let kit = kit();
    for mos in mos_with_dummies() {
        let case = format!("{:?} in {} fingers", mos.polarity, mos.fingers);
        let layout = mos.layout(&kit).unwrap();
        let ring = layout.pins.iter().find(|pin| pin.name == mos.polarity.body()).unwrap().rect;
        let mut gates: Vec<Rect> = layout.on(Layer::GatPoly).copied().collect();
        gates.sort_by_key(|gate| gate.x0);
        assert_eq!(gates.len(), mos.fingers as usize + 2, "{case}");
        let head = |gate: &Rect| *layout.on(Layer::Cont).find(|cut| gate.contains(cut)).unwrap();
        for (index, gate) in gates.iter().enumerate() {
            let net = metal1_net(&layout, &head(gate));
            let on_ring = net.contains(&ring);
            if index == 0 || index == gates.len() - 1 {
                assert!(on_ring, "dummy gate {index} of {case} does not reach the ring");
                let via = layout.on(Layer::Via1).find(|via| net.iter().any(|metal| metal.contains(via)));
                assert!(via.is_none(), "dummy gate {index} of {case} climbs to Metal2 at {via:?}");
            } else {
                assert!(!on_ring, "gate {index} of {case} is shorted to the ring");
            }
        }
    }
}

/// Pairs of both polarities in one and two rows.
fn pairs_with_dummies() -> Vec<Pair> {
    let mut cells = Vec::new();
    for polarity in [Polarity::N, Polarity::P] {
        for (fingers, rows) in [(4, 1), (8, 1), (8, 2), (16, 2)] {
            cells.push(Pair { rows, ..pair(polarity, 2_500 * fingers as i64, fingers) });
        }
    }
    cells
}

#[test]
fn no_pair_dummy_has_its_gate_on_a_signal_net() {
    let kit = kit();
    for pair in pairs_with_dummies() {
        let body = pair.polarity.body();
        let devices = pair.devices(&kit).unwrap();
        let dummies: Vec<_> = devices.iter().filter(|device| device.name.starts_with("XMD")).collect();
        assert_eq!(dummies.len(), 2 * pair.rows as usize);
        for dummy in dummies {
            assert_eq!(dummy.nets, ["s", body, "s", body], "{} of {:?} in {} rows", dummy.name, pair.polarity, pair.rows);
        }
    }
}

#[test]
fn pair_dummy_gates_reach_the_tie_ring_on_metal1_alone() {
    let kit = kit();
    let space = kit.nm("M1_b").unwrap();
    for pair in pairs_with_dummies() {
        let case = format!("{:?} pair of {} fingers in {} rows", pair.polarity, pair.fingers, pair.rows);
        let layout = pair.layout(&kit).unwrap();
        let ring = layout.pins.iter().find(|pin| pin.name == pair.polarity.body()).unwrap().rect;
        let ring_net = metal1_net(&layout, &ring);
        let metal: Vec<Rect> = layout.on(Layer::Metal1).copied().collect();
        let head = |gate: &Rect| *layout.on(Layer::Cont).find(|cut| gate.contains(cut)).unwrap();

        // gates by row, left to right; a strip is an Activ shape that a gate crosses
        let poly: Vec<Rect> = layout.on(Layer::GatPoly).copied().collect();
        let strips: Vec<Rect> = layout.on(Layer::Activ).filter(|strip| poly.iter().any(|gate| touches(gate, strip))).copied().collect();
        assert_eq!(strips.len(), pair.rows as usize, "{case}");
        let row_of = |gate: &Rect| strips.iter().position(|strip| touches(gate, strip)).unwrap();
        let mut gates = poly.clone();
        gates.sort_by_key(|gate| (strips[row_of(gate)].y0, gate.x0));
        let per_row = gates.len() / pair.rows as usize;
        assert_eq!(per_row, (2 * pair.fingers / pair.rows) as usize + 2, "{case}");

        let mut ties = Vec::new();
        for (index, gate) in gates.iter().enumerate() {
            let cut = head(gate);
            let net = metal1_net(&layout, &cut);
            let on_ring = net.contains(&ring);
            if index % per_row == 0 || index % per_row == per_row - 1 {
                assert!(on_ring, "dummy gate {index} of {case} does not reach the ring");
                let via = layout.on(Layer::Via1).find(|via| net.iter().any(|metal| metal.contains(via)));
                assert!(via.is_none(), "dummy gate {index} of {case} climbs to Metal2 at {via:?}");
                ties.extend(metal.iter().filter(|rect| rect.contains(&cut)).copied());
            } else {
                assert!(!on_ring, "gate {index} of {case} is shorted to the ring");
            }
        }

        // clear of every strap, landing and column, and the same on both halves
        let others: Vec<Rect> = metal.iter().filter(|rect| !ring_net.contains(rect)).copied().collect();
        let gap = least_gap(&ties, &others).unwrap();
        assert!(gap >= space * space, "a tie of {case} comes {:.0} nm from other Metal1", (gap as f64).sqrt());
        let axis = strips[0].x0 + strips[0].x1;
        let mut mirrored: Vec<Rect> = ties.iter().map(|tie| Rect::new(axis - tie.x1, tie.y0, axis - tie.x0, tie.y1)).collect();
        let mut drawn = ties.clone();
        for set in [&mut mirrored, &mut drawn] {
            set.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
        }
        assert_eq!(drawn, mirrored, "the ties of {case} are not mirror images about the pair's axis");
    }
}

#[test]
fn a_size_off_the_grid_or_below_the_minimum_is_refused_by_field() {
    let kit = kit();
    let mos = Mos { name: "m".into(), polarity: Polarity::N, w: 6_000, l: 500, fingers: 2, dummies: false };
    let cases = [
        (Mos { l: 502, ..mos.clone() }, "L = 502 nm is off the 5 nm grid"),
        (Mos { w: 200, ..mos.clone() }, "below the kit minimum of 150 nm (Act_a)"),
        (Mos { l: 400, ..mos.clone() }, "L = 400 nm is below the kit minimum of 450 nm"),
    ];
    for (cell, expected) in cases {
        for error in [cell.devices(&kit).map(|_| ()).unwrap_err(), cell.layout(&kit).map(|_| ()).unwrap_err()] {
            assert!(error.to_string().contains(expected), "'{expected}' not in '{error}'");
        }
    }
    let narrow = pair(Polarity::P, 400, 4);
    assert!(narrow.devices(&kit).unwrap_err().to_string().contains("(Act_a)"));
}

fn drawn_pair(polarity: Polarity) -> Pair {
    Pair { name: "pair".into(), polarity, w: 20_000, l: 1000, fingers: 8, rows: 2 }
}

fn drawn_mos(polarity: Polarity) -> Mos {
    match polarity {
        Polarity::N => Mos { name: "mos".into(), polarity, w: 9_000, l: 500, fingers: 3, dummies: true },
        Polarity::P => Mos { name: "mos".into(), polarity, w: 6_000, l: 400, fingers: 2, dummies: false },
    }
}

fn metal3_pins(layout: &Layout, name: &str) -> Vec<Rect> {
    layout.pins.iter().filter(|pin| pin.name == name && pin.metal == Metal::Metal3).map(|pin| pin.rect).collect()
}

fn riser(layout: &Layout, name: &str) -> Rect {
    let found = metal3_pins(layout, name);
    assert_eq!(found.len(), 1, "{name} should have one Metal3 riser, not {found:?}");
    found[0]
}

/// The cell outline; a cell drawn without one is judged by its bounding box.
fn outline(layout: &Layout) -> Rect {
    layout.on(Layer::PrBoundary).next().copied().or(layout.bbox()).unwrap()
}

#[test]
fn pair_risers_are_mirror_images() {
    let kit = kit();
    for polarity in [Polarity::N, Polarity::P] {
        let pair = drawn_pair(polarity);
        let layout = pair.layout(&kit).unwrap();
        let channels = pair.channels(&kit).unwrap();
        let left = channels.iter().map(|(_, r)| r.x0).min().unwrap();
        let right = channels.iter().map(|(_, r)| r.x1).max().unwrap();
        for (a, b) in [("ga", "gb"), ("da", "db")] {
            let (ra, rb) = (riser(&layout, a), riser(&layout, b));
            assert_eq!((ra.y0, ra.y1, ra.width()), (rb.y0, rb.y1, rb.width()), "{a} and {b} differ in span or width");
            assert_eq!(ra.x0 - left, right - rb.x1, "{a} and {b} are not mirrored about the pair's axis");
            assert!(ra.x1 < left && rb.x0 > right, "{a} belongs left of the devices and {b} right of them");
        }
    }
}

#[test]
fn source_riser_lies_between_each_gate_and_its_drain() {
    let kit = kit();
    let layout = drawn_pair(Polarity::N).layout(&kit).unwrap();
    let sources = metal3_pins(&layout, "s");
    for (gate, drain) in [("ga", "da"), ("gb", "db")] {
        let (g, d) = (riser(&layout, gate), riser(&layout, drain));
        let (from, to) = (g.x1.min(d.x1), g.x0.max(d.x0));
        assert!(sources.iter().any(|s| s.x0 > from && s.x1 < to), "no s riser between {gate} and {drain}");
    }
}

#[test]
fn metal3_pins_stop_at_the_edge_margin_on_their_own_edge() {
    let kit = kit();
    let margin = edge::margin(&kit, Layer::Metal3).unwrap();
    let (pair_south, pair_north) = (&["ga", "gb"][..], &["da", "db", "s"][..]);
    let (mos_south, mos_north) = (&["g"][..], &["d", "s"][..]);
    let cells = [
        (drawn_pair(Polarity::N).layout(&kit).unwrap(), pair_south, pair_north),
        (drawn_pair(Polarity::P).layout(&kit).unwrap(), pair_south, pair_north),
        (drawn_mos(Polarity::N).layout(&kit).unwrap(), mos_south, mos_north),
        (drawn_mos(Polarity::P).layout(&kit).unwrap(), mos_south, mos_north),
    ];
    for (layout, south, north) in cells {
        let edge = outline(&layout);
        for (names, reaches) in [(south, edge.y0 + margin), (north, edge.y1 - margin)] {
            for name in names {
                let pins = metal3_pins(&layout, name);
                assert!(!pins.is_empty(), "{name} has no Metal3 pin");
                for pin in pins {
                    assert!(pin.y0 == reaches || pin.y1 == reaches, "{name} pin {pin:?} does not stop at y = {reaches}");
                    assert!(edge.x0 <= pin.x0 && pin.x1 <= edge.x1 && edge.y0 <= pin.y0 && pin.y1 <= edge.y1);
                }
            }
        }
    }
}

/// One cell of every ring cell kind, with the variants that move its risers: one and two rows, an odd
/// and an even count of resistor segments.
fn ring_cells() -> Vec<(&'static str, Box<dyn CellViews>)> {
    let mirror = |fingers: &[u32], diode: bool| Mirror { name: "mirror".into(), polarity: Polarity::N, l: 1000, finger: 5000, fingers: fingers.to_vec(), diode };
    let resistor = |segments: u32| Resistor { name: "resistor".into(), w: 1_000, l: 20_000, segments };
    vec![
        ("pair_n", Box::new(drawn_pair(Polarity::N))),
        ("pair_p", Box::new(drawn_pair(Polarity::P))),
        ("pair in one row", Box::new(pair(Polarity::N, 10_000, 4))),
        ("mos_n", Box::new(drawn_mos(Polarity::N))),
        ("mos_p", Box::new(drawn_mos(Polarity::P))),
        ("mirror in one row", Box::new(mirror(&[2, 4], true))),
        ("mirror in two rows", Box::new(Mirror { polarity: Polarity::P, ..mirror(&[8, 16], false) })),
        ("resistor of 8 segments", Box::new(resistor(8))),
        ("resistor of 3 segments", Box::new(resistor(3))),
    ]
}

#[test]
fn every_ring_cell_kind_keeps_its_riser_ends_at_the_edge_margin() {
    let kit = kit();
    let (grid, margin) = (kit.grid(), edge::margin(&kit, Layer::Metal3).unwrap());
    for (name, cell) in ring_cells() {
        let layout = cell.layout(&kit).unwrap();
        let edge = outline(&layout);
        let found = edge::breaches(&kit, &layout, edge).unwrap();
        assert!(found.is_empty(), "{name}: {}", found[0]);

        // every riser stops exactly at the margin, and one grid step further is caught
        let risers: Vec<Rect> = layout.pins.iter().filter(|pin| pin.metal == Metal::Metal3).map(|pin| pin.rect).collect();
        assert!(risers.len() >= 2, "{name} has {} risers", risers.len());
        for riser in risers {
            let (south, north) = (riser.y0 - edge.y0, edge.y1 - riser.y1);
            assert_eq!(south.min(north), margin, "{name}: riser {riser:?}");
            let longer = if south < north { Rect { y0: riser.y0 - grid, ..riser } } else { Rect { y1: riser.y1 + grid, ..riser } };
            let mut nearer = layout.clone();
            let shape = nearer.shapes.iter_mut().find(|shape| shape.layer == Layer::Metal3 && shape.rect == riser).expect("a drawn riser under the pin");
            shape.rect = longer;
            let found = edge::breaches(&kit, &nearer, edge).unwrap();
            assert_eq!(found.len(), 1, "{name}: riser {riser:?} one step nearer");
            assert_eq!((found[0].layer, found[0].rect, found[0].gap), (Layer::Metal3, longer, margin - grid), "{name}");
        }
    }
}

#[test]
fn pair_lef_repeats_no_pin_as_an_obstruction() {
    use lef21::{LefGeometry, LefShape};
    let kit = kit();
    let corners = |geometry: &LefGeometry| match geometry {
        LefGeometry::Shape(LefShape::Rect(a, b)) => (a.x, a.y, b.x, b.y),
        other => panic!("unexpected LEF geometry {other:?}"),
    };
    for polarity in [Polarity::N, Polarity::P] {
        let cell = Cell::leaf(&kit, &drawn_pair(polarity)).unwrap();
        let library = praxsize::views::lef::library(&cell).unwrap();
        let cell = &library.macros[0];
        let mut pins = Vec::new();
        for pin in &cell.pins {
            for layer in pin.ports.iter().flat_map(|port| &port.layers) {
                pins.extend(layer.geometries.iter().map(|g| (layer.layer_name.clone(), corners(g))));
            }
        }
        assert!(!pins.is_empty());
        for layer in &cell.obs {
            for geometry in &layer.geometries {
                let o = corners(geometry);
                let inside = |p: &(_, _, _, _)| p.0 <= o.0 && p.1 <= o.1 && o.2 <= p.2 && o.3 <= p.3;
                assert!(
                    !pins.iter().any(|(metal, p)| *metal == layer.layer_name && inside(p)),
                    "OBS {} {o:?} repeats a pin",
                    layer.layer_name
                );
            }
        }
    }
}

/// Least Euclidean gap, squared, between two sets of rectangles; 0 where any two touch or overlap.
fn least_gap(a: &[Rect], b: &[Rect]) -> Option<i64> {
    let gap = |p: &Rect, q: &Rect| {
        let dx = (q.x0 - p.x1).max(p.x0 - q.x1).max(0);
        let dy = (q.y0 - p.y1).max(p.y0 - q.y1).max(0);
        dx * dx + dy * dy
    };
    a.iter().flat_map(|p| b.iter().map(move |q| gap(p, q))).min()
}

/// A layer, or the ties of one kind: ptap is Activ in pSD outside the well, ntap Activ in the well.
#[derive(Debug, Clone, Copy)]
enum Of {
    Layer(Layer),
    Ptap,
    Ntap,
}

fn shapes_of(layout: &Layout, of: Of) -> Vec<Rect> {
    let nwell: Vec<Rect> = layout.on(Layer::NWell).copied().collect();
    let psd: Vec<Rect> = layout.on(Layer::PSd).copied().collect();
    let in_well = |r: &Rect| least_gap(&[*r], &nwell) == Some(0);
    let in_implant = |r: &Rect| psd.iter().any(|p| p.x0 <= r.x0 && p.y0 <= r.y0 && r.x1 <= p.x1 && r.y1 <= p.y1);
    let activ = layout.on(Layer::Activ).copied();
    match of {
        Of::Ptap => activ.filter(|r| in_implant(r) && !in_well(r)).collect(),
        Of::Ntap => activ.filter(|r| in_well(r) && !in_implant(r)).collect(),
        Of::Layer(layer) => layout.on(layer).copied().collect(),
    }
}

/// The spaces between the layers of the ring cells.
const RING_RULES: [(&str, Of, Of); 8] = [
    ("NW_b", Of::Layer(Layer::NWell), Of::Layer(Layer::NWell)),
    ("NW_f", Of::Layer(Layer::NWell), Of::Ptap),
    ("pSD_b", Of::Layer(Layer::PSd), Of::Layer(Layer::PSd)),
    ("pSD_d1", Of::Layer(Layer::PSd), Of::Ntap),
    ("Act_b", Of::Layer(Layer::Activ), Of::Layer(Layer::Activ)),
    ("M1_b", Of::Layer(Layer::Metal1), Of::Layer(Layer::Metal1)),
    ("Mn_b", Of::Layer(Layer::Metal2), Of::Layer(Layer::Metal2)),
    ("Mn_b", Of::Layer(Layer::Metal3), Of::Layer(Layer::Metal3)),
];

/// The spaces between the layers an array draws near its edges.
const ARRAY_RULES: [(&str, Of, Of); 10] = [
    ("Mn_b", Of::Layer(Layer::Metal3), Of::Layer(Layer::Metal3)),
    ("Vn_b", Of::Layer(Layer::Via3), Of::Layer(Layer::Via3)),
    ("Mn_b", Of::Layer(Layer::Metal4), Of::Layer(Layer::Metal4)),
    ("Vn_b", Of::Layer(Layer::Via4), Of::Layer(Layer::Via4)),
    ("Mn_b", Of::Layer(Layer::Metal5), Of::Layer(Layer::Metal5)),
    ("TV1_b", Of::Layer(Layer::TopVia1), Of::Layer(Layer::TopVia1)),
    ("TM1_b", Of::Layer(Layer::TopMetal1), Of::Layer(Layer::TopMetal1)),
    ("TV2_b", Of::Layer(Layer::TopVia2), Of::Layer(Layer::TopVia2)),
    ("TM2_b", Of::Layer(Layer::TopMetal2), Of::Layer(Layer::TopMetal2)),
    ("Mim_b", Of::Layer(Layer::Mim), Of::Layer(Layer::Mim)),
];

/// Each rule's least gap, in nm, between the shapes of two placed cells, where both have the layers.
fn least_spaces(first: &Layout, second: &Layout, rules: &[(&'static str, Of, Of)]) -> Vec<(&'static str, Of, Of, f64)> {
    let mut found = Vec::new();
    for &(rule, one, other) in rules {
        for (x, y) in [(one, other), (other, one)] {
            if let Some(gap) = least_gap(&shapes_of(first, x), &shapes_of(second, y)) {
                found.push((rule, x, y, (gap as f64).sqrt()));
            }
        }
    }
    found
}

/// Mn.e: the least gap between two Metal3, Metal4 or Metal5 shapes of which one is wider than Mn.e's
/// width, where they run side by side for longer than its run.
fn least_wide_space(kit: &Kit, first: &Layout, second: &Layout) -> Option<i64> {
    let (wide, run) = (kit.nm("Mn_e_w").unwrap(), kit.nm("Mn_e_cr").unwrap());
    let is_wide = |r: &Rect| r.width().min(r.height()) > wide;
    let mut least = None;
    for layer in [Layer::Metal3, Layer::Metal4, Layer::Metal5] {
        for p in first.on(layer) {
            for q in second.on(layer).filter(|q| is_wide(p) || is_wide(q)) {
                let dx = (q.x0 - p.x1).max(p.x0 - q.x1);
                let dy = (q.y0 - p.y1).max(p.y0 - q.y1);
                let (along_x, along_y) = (p.x1.min(q.x1) - p.x0.max(q.x0), p.y1.min(q.y1) - p.y0.max(q.y0));
                let (gap, beside) = if dx > 0 && along_y > 0 { (dx, along_y) } else if dy > 0 && along_x > 0 { (dy, along_x) } else { continue };
                if beside > run {
                    least = Some(least.map_or(gap, |l: i64| l.min(gap)));
                }
            }
        }
    }
    least
}

/// Shapes within `reach` of the outline; nothing further in can meet a neighbour's shapes.
fn near_the_edge(layout: &Layout, reach: i64) -> Layout {
    let edge = outline(layout);
    let inner = edge.grow(-reach);
    let shapes = layout
        .shapes
        .iter()
        .filter(|shape| !(inner.x0 < shape.rect.x0 && shape.rect.x1 < inner.x1 && inner.y0 < shape.rect.y0 && shape.rect.y1 < inner.y1))
        .cloned()
        .collect();
    Layout { shapes, pins: layout.pins.clone() }
}

/// The second cell beside the first: east of it with bottom or top edges level, or north of it with west
/// or east edges level, as drawn or in each `orientation`. Calls `check` with each placement, the second
/// cell moved into place.
fn for_every_abutment(first: &Layout, second: &Layout, orientations: &[(&str, Transform)], mut check: impl FnMut(String, &Layout)) {
    let a = outline(first);
    for (orientation, flip) in orientations {
        let mut turned = Layout::default();
        turned.absorb(second, flip);
        let b = outline(&turned);
        let places = [
            ("east, bottoms level", a.x1 - b.x0, a.y0 - b.y0),
            ("east, tops level", a.x1 - b.x0, a.y1 - b.y1),
            ("north, west edges level", a.x0 - b.x0, a.y1 - b.y0),
            ("north, east edges level", a.x1 - b.x1, a.y1 - b.y0),
        ];
        for (side, dx, dy) in places {
            let mut moved = Layout::default();
            moved.absorb(&turned, &Transform::translate(dx, dy));
            check(format!("{orientation} {side}"), &moved);
        }
    }
}

#[test]
fn ring_cells_abut_in_every_pairing() {
    let kit = kit();
    let near = Rect::new(0, 0, 100, 100);
    let far = Rect::new(-900, 0, -800, 100);
    let probe = [Rect::new(300, 0, 400, 100)];
    assert_eq!(least_gap(&[near, far], &probe), Some(200 * 200));
    assert_eq!(least_gap(&[far, near], &probe), Some(200 * 200));

    let cells: Vec<(&str, Layout)> = ring_cells().into_iter().map(|(name, cell)| (name, cell.layout(&kit).unwrap())).collect();
    let orientations = [("as drawn", Transform::IDENTITY), ("mirrored", Transform::mirror_y(0, 0))];
    for (first_name, first) in &cells {
        for (second_name, second) in &cells {
            for_every_abutment(first, second, &orientations, |place, moved| {
                for (rule, x, y, gap) in least_spaces(first, moved, &RING_RULES) {
                    let space = kit.nm(rule).unwrap();
                    assert!(gap >= space as f64, "{second_name} {place} of {first_name}: {x:?} to {y:?} is {gap:.0} nm, {rule} asks {space} nm");
                }
            });
        }
    }
}

/// The capacitor arrays the design files draw, then the ring cells the amplifier will place beside them,
/// each flattened with its outline at the origin.
fn arrays_and_neighbours() -> Vec<(String, Layout)> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let files = [root.join("design/first_cells.toml"), root.join("sizing/classab_opamp.cells.toml")];
    let cells = read_designs(&kit(), &files).unwrap();
    ARRAYS
        .iter()
        .chain(&["pair_n", "pair_p", "mos_p"])
        .map(|name| {
            let cell = cells.iter().find(|cell| cell.name == *name).unwrap_or_else(|| panic!("no cell {name}"));
            (name.to_string(), cell.flatten())
        })
        .collect()
}

const ARRAYS: [&str; 3] = ["cap_int", "cap_cc", "cap_cm"];

#[test]
fn every_capacitor_array_keeps_the_edge_margin_and_ends_its_pins_at_it() {
    let kit = kit();
    let grid = kit.grid();
    for (name, layout) in arrays_and_neighbours().into_iter().filter(|(name, _)| ARRAYS.contains(&name.as_str())) {
        let edge = outline(&layout);
        assert_eq!(layout.bbox(), Some(edge), "{name}: shapes outside the outline");
        let found = edge::breaches(&kit, &layout, edge).unwrap();
        assert!(found.is_empty(), "{name}: {}", found[0]);

        // top plates north, bottom plates south and vss west and east, each exactly at its margin there,
        // and one grid step further is caught
        for pin in &layout.pins {
            let r = pin.rect;
            let [west, south, east, north] = edge::side_margins(&kit, pin.metal.layer(), r).unwrap();
            let (gap, margin, longer) = if pin.name.ends_with("_top") {
                (edge.y1 - r.y1, north, Rect { y1: r.y1 + grid, ..r })
            } else if pin.name.ends_with("_bot") {
                (r.y0 - edge.y0, south, Rect { y0: r.y0 - grid, ..r })
            } else if r.x0 - edge.x0 < edge.x1 - r.x1 {
                (r.x0 - edge.x0, west, Rect { x0: r.x0 - grid, ..r })
            } else {
                (edge.x1 - r.x1, east, Rect { x1: r.x1 + grid, ..r })
            };
            assert_eq!(gap, margin, "{name}: {} pin {r:?}", pin.name);
            let mut nearer = layout.clone();
            let shape = nearer.shapes.iter_mut().find(|shape| shape.layer == pin.metal.layer() && shape.rect == r).expect("a drawn shape under the pin");
            shape.rect = longer;
            let found = edge::breaches(&kit, &nearer, edge).unwrap();
            // a pin exactly as wide as Mn.e's width turns wide one step further, so its margin may grow
            assert_eq!(found.len(), 1, "{name}: {} pin {r:?} one step nearer", pin.name);
            assert_eq!((found[0].rect, found[0].gap), (longer, margin - grid), "{name}: {}", pin.name);
            assert!(found[0].margin >= margin, "{name}: {}", found[0]);
        }
    }
}

#[test]
fn capacitor_arrays_abut_each_other_and_the_ring_cells() {
    let kit = kit();
    let wide = |a: Rect, b: Rect| {
        let (mut first, mut second) = (Layout::default(), Layout::default());
        first.add(Layer::Metal5, a);
        second.add(Layer::Metal5, b);
        least_wide_space(&kit, &first, &second)
    };
    // a wide frame beside a narrow line for more than 1 um, in both orders; a run of exactly 1 um, or a
    // line exactly 0.39 um wide, is not judged
    let frame = Rect::new(0, 0, 1_040, 20_000);
    assert_eq!(wide(frame, Rect::new(1_280, 500, 1_480, 9_000)), Some(240));
    assert_eq!(wide(Rect::new(1_280, 500, 1_480, 9_000), frame), Some(240));
    assert_eq!(wide(frame, Rect::new(1_280, 500, 1_480, 1_500)), None);
    assert_eq!(wide(Rect::new(0, 0, 390, 20_000), Rect::new(600, 0, 800, 9_000)), None);

    // the widest space among the array's layers is TM2.b's 2 um
    let cells: Vec<(String, Layout)> = arrays_and_neighbours().into_iter().map(|(name, layout)| (name, near_the_edge(&layout, 2_500))).collect();
    let orientations = [
        ("as drawn", Transform::IDENTITY),
        ("mirrored east to west", Transform::mirror_y(0, 0)),
        ("mirrored north to south", Transform::mirror_x(0, 0)),
    ];
    let wide_space = kit.nm("Mn_e").unwrap();
    let mut tight = Vec::new();
    for (first_name, first) in &cells {
        for (second_name, second) in &cells {
            if !ARRAYS.contains(&first_name.as_str()) && !ARRAYS.contains(&second_name.as_str()) {
                continue;
            }
            for_every_abutment(first, second, &orientations, |place, moved| {
                let case = format!("{second_name} {place} of {first_name}");
                for (rule, x, y, gap) in least_spaces(first, moved, &ARRAY_RULES) {
                    let space = kit.nm(rule).unwrap();
                    assert!(gap >= space as f64, "{case}: {x:?} to {y:?} is {gap:.0} nm, {rule} asks {space} nm");
                    if gap == space as f64 {
                        tight.push((case.clone(), rule));
                    }
                }
                if let Some(gap) = least_wide_space(&kit, first, moved) {
                    assert!(gap >= wide_space, "{case}: a wide metal line is {gap} nm from its neighbour, Mn_e asks {wide_space} nm");
                }
            });
        }
    }

    // two arrays stacked hold exactly TM2.b between their top-plate lines and the bar below the upper one,
    // and one grid step closer breaks it
    let case = "cap_int as drawn north, west edges level of cap_int".to_string();
    assert!(tight.contains(&(case, "TM2_b")), "{tight:?}");
    let lower = &cells[0].1;
    let mut upper = Layout::default();
    upper.absorb(lower, &Transform::translate(0, outline(lower).height() - kit.grid()));
    let spaces = least_spaces(lower, &upper, &ARRAY_RULES);
    let (_, _, _, gap) = spaces.iter().find(|(rule, ..)| *rule == "TM2_b").unwrap();
    assert_eq!(*gap, (kit.nm("TM2_b").unwrap() - kit.grid()) as f64);
}
