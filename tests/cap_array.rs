use std::path::PathBuf;

use gds21::GdsElement;
use praxsize::cells::cap_array::{CapArray, Slot, Wire};
use praxsize::cells::edge;
use praxsize::kit::layers::{Cut, Layer, Metal, Purpose};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::views::{self, Cell, CellViews, Pin, Rect};

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), KIT_NAME).unwrap()
}

fn cap_int() -> CapArray {
    CapArray::new("cap_int", &[16, 5], &["cint", "cin"], 5800)
}

/// cap_int, an array with one A column a side (its outer gap lines carry A) and one with three.
fn arrays() -> Vec<CapArray> {
    vec![
        cap_int(),
        CapArray::new("side_one", &[8, 4], &["cint", "cin"], 5800),
        CapArray::new("side_three", &[30, 5], &["cint", "cin"], 5800),
    ]
}

/// The arrays the design files draw: cap_int, and the amplifier's cap_cc and cap_cm.
fn drawn_arrays() -> Vec<CapArray> {
    vec![
        cap_int(),
        CapArray::new("cap_cc", &[8, 4], &["ccp", "ccn"], 5800),
        CapArray::new("cap_cm", &[4, 2], &["csa", "csb"], 3500),
    ]
}

/// Shapes on `layer` of a list of wires.
fn on(wires: &[Wire], layer: Layer) -> Vec<Rect> {
    wires.iter().filter(|wire| wire.layer == layer).map(|wire| wire.rect).collect()
}

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Area of the union of `rects` inside `window`, by coordinate compression.
fn covered(rects: &[Rect], window: Rect) -> i64 {
    let clipped: Vec<Rect> = rects
        .iter()
        .filter(|r| r.x0 < window.x1 && r.x1 > window.x0 && r.y0 < window.y1 && r.y1 > window.y0)
        .map(|r| {
            Rect::new(
                r.x0.max(window.x0),
                r.y0.max(window.y0),
                r.x1.min(window.x1),
                r.y1.min(window.y1),
            )
        })
        .collect();
    let mut xs: Vec<i64> = clipped.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = clipped.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut area = 0;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            if clipped
                .iter()
                .any(|r| r.x0 <= x[0] && r.x1 >= x[1] && r.y0 <= y[0] && r.y1 >= y[1])
            {
                area += (x[1] - x[0]) * (y[1] - y[0]);
            }
        }
    }
    area
}

/// Magic's sidewall coupling of a metal ("metal5") in aF/um at a spacing in um, from the kit's extraction rules.
fn sidewall(kit: &Kit, metal: &str) -> impl Fn(f64) -> f64 {
    let types = format!("allm{}", metal.trim_start_matches("metal"));
    let path = kit.root.join("libs.tech/magic/ihp-sg13g2-extract.tech");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let line = text
        .lines()
        .map(str::split_whitespace)
        .map(|words| words.collect::<Vec<_>>())
        .find(|words| words.len() == 5 && words[0] == "defaultsidewall" && words[1] == types && words[2] == metal)
        .unwrap_or_else(|| panic!("{}: no sidewall value of {metal}", path.display()));
    let (per_um, offset): (f64, f64) = (line[3].parse().unwrap(), line[4].parse().unwrap());
    move |spacing| per_um / (spacing + offset)
}

/// Sidewall coupling in fF between shapes of two nets on one layer that face each other with no third shape
/// between them: facing length times the sidewall value at their spacing, counted up to `reach` nm apart.
fn unshielded_coupling(
    wires: &[Wire],
    layer: Layer,
    nets: (&str, &str),
    reach: i64,
    sidewall: &dyn Fn(f64) -> f64,
) -> f64 {
    let on = |net: &str| -> Vec<Rect> {
        wires
            .iter()
            .filter(|w| w.layer == layer && w.net == net)
            .map(|w| w.rect)
            .collect()
    };
    let others: Vec<Rect> = wires
        .iter()
        .filter(|w| w.layer == layer && w.net != nets.0 && w.net != nets.1)
        .map(|w| w.rect)
        .collect();
    let mut total = 0.0;
    for a in on(nets.0) {
        for b in on(nets.1) {
            // facing across x, then across y
            for across_x in [true, false] {
                let (lo, hi, gap0, gap1) = if across_x {
                    (a.y0.max(b.y0), a.y1.min(b.y1), a.x1.min(b.x1), a.x0.max(b.x0))
                } else {
                    (a.x0.max(b.x0), a.x1.min(b.x1), a.y1.min(b.y1), a.y0.max(b.y0))
                };
                let spacing = gap1 - gap0;
                if hi <= lo || spacing <= 0 || spacing > reach {
                    continue;
                }
                let between = if across_x {
                    Rect::new(gap0, lo, gap1, hi)
                } else {
                    Rect::new(lo, gap0, hi, gap1)
                };
                // a third shape inside the gap hides the part of the facing length it spans
                let blocked: Vec<Rect> = others
                    .iter()
                    .filter(|r| {
                        if across_x {
                            r.x0 < gap1 && r.x1 > gap0
                        } else {
                            r.y0 < gap1 && r.y1 > gap0
                        }
                    })
                    .map(|r| {
                        if across_x {
                            Rect::new(gap0, r.y0, gap1, r.y1)
                        } else {
                            Rect::new(r.x0, gap0, r.x1, gap1)
                        }
                    })
                    .collect();
                let open = (between.width() * between.height() - covered(&blocked, between)) / spacing;
                total += open as f64 / 1000.0 * sidewall(spacing as f64 / 1000.0) / 1000.0;
            }
        }
    }
    total
}

#[test]
fn the_two_capacitors_see_no_open_sidewall_between_them() {
    let kit = kit();
    for array in arrays().into_iter().chain(drawn_arrays()) {
        let wires = array.wiring(&kit).unwrap();
        let (a, b) = (format!("{}_bot", array.roles[0]), format!("{}_bot", array.roles[1]));
        let plates = (a.as_str(), b.as_str());
        for (layer, metal) in [
            (Layer::Metal5, "metal5"),
            (Layer::Metal4, "metal4"),
            (Layer::Metal3, "metal3"),
        ] {
            let open = unshielded_coupling(&wires, layer, plates, 10_000, &sidewall(&kit, metal));
            assert!(
                open < 0.01,
                "{}: {layer}: {open:.4} fF of open sidewall between the bottom plates",
                array.name
            );
        }

        // the plates of A and B also keep 2 um apart
        let bottom: Vec<(Slot, Rect)> = array.plates(&kit).unwrap();
        for (_, a) in bottom.iter().filter(|(s, _)| *s == Slot::A) {
            for (_, b) in bottom.iter().filter(|(s, _)| *s == Slot::B) {
                let dx = (a.x0 - b.x1).max(b.x0 - a.x1);
                let dy = (a.y0 - b.y1).max(b.y0 - a.y1);
                assert!(
                    dx.max(dy) >= 2_000,
                    "plates {a:?} and {b:?} are {} nm apart",
                    dx.max(dy)
                );
            }
        }
    }
}

#[test]
fn open_sidewall_bound_counts_an_unshielded_gap_and_ignores_a_shielded_one() {
    let kit = kit();
    let sidewall = sidewall(&kit, "metal5");
    let wire = |net: &str, rect: Rect| Wire {
        net: net.into(),
        layer: Layer::Metal5,
        rect,
    };

    // 70 um facing at 0.24 um, the first array's edge, reads about 14.2 fF
    let open = vec![
        wire("a", Rect::new(0, 0, 1_000, 70_000)),
        wire("b", Rect::new(1_240, 0, 2_240, 70_000)),
    ];
    let bound = unshielded_coupling(&open, Layer::Metal5, ("a", "b"), 10_000, &sidewall);
    assert!((bound - 14.25).abs() < 0.1, "{bound}");
    let swapped = unshielded_coupling(&open, Layer::Metal5, ("b", "a"), 10_000, &sidewall);
    assert!((swapped - bound).abs() < 1e-9);

    let mut shielded = open.clone();
    shielded.push(wire("vss", Rect::new(1_020, -100, 1_220, 70_100)));
    assert!(unshielded_coupling(&shielded, Layer::Metal5, ("a", "b"), 10_000, &sidewall) < 1e-9);

    // a shield that stops halfway leaves half the coupling
    let mut half = open.clone();
    half.push(wire("vss", Rect::new(1_020, 0, 1_220, 35_000)));
    let rest = unshielded_coupling(&half, Layer::Metal5, ("a", "b"), 10_000, &sidewall);
    assert!((rest - bound / 2.0).abs() < 0.05, "{rest}");
}

#[test]
fn every_unit_carries_the_same_wiring_over_and_under_its_plate() {
    let kit = kit();
    for array in arrays() {
        let wires = array.wiring(&kit).unwrap();
        for layer in [
            Layer::TopMetal2,
            Layer::TopMetal1,
            Layer::TopVia2,
            Layer::Metal4,
        ] {
            let shapes = on(&wires, layer);
            let areas: Vec<(Slot, Rect, i64)> = array
                .plates(&kit)
                .unwrap()
                .into_iter()
                .map(|(slot, plate)| (slot, plate, covered(&shapes, plate)))
                .collect();
            let (_, _, first) = areas[0];
            assert!(first > 0, "{layer}: nothing over the first plate");
            for (slot, plate, area) in &areas {
                assert_eq!(
                    *area, first,
                    "{}: {layer} over the {slot:?} unit at {plate:?}",
                    array.name
                );
            }
        }
    }
}

#[test]
fn plate_exits_stop_at_the_edge_margin_of_one_edge_each_and_carry_the_roles() {
    let kit = kit();
    for array in arrays() {
        let layout = array.layout(&kit).unwrap();
        let outline = *layout.on(Layer::PrBoundary).next().unwrap();
        assert_eq!(layout.bbox(), Some(outline), "{}: shapes outside the outline", array.name);
        // west, south, east and north
        let margin = |pin: &Pin, side: usize| edge::side_margins(&kit, pin.metal.layer(), pin.rect).unwrap()[side];
        assert_eq!(
            Cell::leaf(&kit, &array).unwrap().port_names(),
            ["cint_top", "cint_bot", "cin_top", "cin_bot", "vss"]
        );
        for port in ["cint_top", "cin_top"] {
            let pins: Vec<_> = layout.pins.iter().filter(|p| p.name == port).collect();
            assert!(!pins.is_empty(), "{port}");
            assert!(
                pins.iter()
                    .all(|p| p.rect.y1 == outline.y1 - margin(p, 3) && p.metal == Metal::TopMetal2),
                "{port} leaves north"
            );
        }
        for port in ["cint_bot", "cin_bot"] {
            let pins: Vec<_> = layout.pins.iter().filter(|p| p.name == port).collect();
            assert!(!pins.is_empty(), "{port}");
            assert!(pins.iter().all(|p| p.rect.y0 == outline.y0 + margin(p, 1)), "{port} leaves south");
        }
        let vss: Vec<_> = layout.pins.iter().filter(|p| p.name == "vss").collect();
        assert!(vss.iter().any(|p| p.rect.x0 == outline.x0 + margin(p, 0)), "vss leaves west");
        assert!(vss.iter().any(|p| p.rect.x1 == outline.x1 - margin(p, 2)), "vss leaves east");

        // each capacitor's top-plate exits come in pairs mirrored about the array's axis
        let axis = outline.x0 + outline.x1;
        for port in ["cint_top", "cin_top"] {
            let mut xs: Vec<(i64, i64)> = layout
                .pins
                .iter()
                .filter(|p| p.name == port)
                .map(|p| (p.rect.x0, p.rect.x1))
                .collect();
            xs.sort();
            assert!(!xs.is_empty() && xs.len().is_multiple_of(2), "{}: {port} has {} exits", array.name, xs.len());
            for (left, right) in xs.iter().zip(xs.iter().rev()) {
                assert_eq!(left.0 + right.1, axis, "{}: {port}", array.name);
            }
        }
    }
}

#[test]
fn roles_must_be_two_distinct_names() {
    let kit = kit();
    for roles in [
        &["cint", "cint"][..],
        &["cint"],
        &["cint", "vss"],
        &["", "cin"],
        &["c int", "cin"],
        &["1c", "cin"],
    ] {
        let array = CapArray::new("cap", &[16, 5], roles, 5800);
        let error = array.devices(&kit).unwrap_err().to_string();
        assert!(error.contains("roles"), "{roles:?}: {error}");
        assert!(array.layout(&kit).is_err(), "{roles:?}");
    }
}

#[test]
fn the_gds_places_one_unit_structure_at_every_position() {
    let kit = kit();
    let (mim, _) = kit.layer(Layer::Mim, Purpose::Drawing).unwrap();
    let (vmim, _) = kit.layer(Layer::Vmim, Purpose::Drawing).unwrap();
    for array in drawn_arrays() {
        let cell = Cell::leaf(&kit, &array).unwrap();
        let library = views::gds::library(&kit, &cell).unwrap();
        let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        let unit = format!("cap_unit_{}", views::microns(array.unit).trim_end_matches('u').replace('.', "u"));
        assert_eq!(names, [unit.as_str(), array.name.as_str()]);

        let boundaries = |index: usize, layer: i16| {
            library.structs[index]
                .elems
                .iter()
                .filter(|elem| matches!(elem, GdsElement::GdsBoundary(b) if b.layer == layer))
                .count()
        };
        assert_eq!(boundaries(0, mim), 1, "{unit}");
        assert!(boundaries(0, vmim) > 0, "{unit}");
        assert_eq!((boundaries(1, mim), boundaries(1, vmim)), (0, 0), "{}: units drawn flat", array.name);

        let references: Vec<_> = library.structs[1]
            .elems
            .iter()
            .filter_map(|elem| match elem {
                GdsElement::GdsStructRef(r) => Some(r),
                _ => None,
            })
            .collect();
        let positions = array.units(&kit).unwrap().len();
        assert_eq!(references.len(), positions, "{}", array.name);
        assert!(references.iter().all(|r| r.name == unit && r.strans.is_none()), "{}", array.name);
    }
}

#[test]
fn the_netlist_places_the_unit_subcircuit_once_per_position_top_plate_first() {
    let kit = kit();
    for array in drawn_arrays() {
        let side = views::microns(array.unit);
        let unit = format!("cap_unit_{}", side.trim_end_matches('u').replace('.', "u"));
        let text = views::spice::text(&Cell::leaf(&kit, &array).unwrap());
        let subcircuit = |name: &str| -> Vec<String> {
            let Some(start) = text.lines().position(|line| line.starts_with(&format!(".subckt {name} "))) else {
                panic!("no subcircuit {name} in\n{text}");
            };
            let end = start + text.lines().skip(start).position(|line| line.starts_with(".ends")).unwrap();
            text.lines().skip(start + 1).take(end - start - 1).map(String::from).collect()
        };
        assert_eq!(text.matches(&format!(".subckt {unit} top bot\n")).count(), 1, "{text}");
        assert_eq!(subcircuit(&unit), [format!("XC top bot cap_cmim w={side} l={side} m=1")]);

        let lines = subcircuit(&array.name);
        assert!(lines.iter().all(|line| line.ends_with(&format!(" {unit}"))), "{lines:?}");
        let roles = &array.roles;
        let count = |nets: &str| lines.iter().filter(|line| line.split_once(' ').unwrap().1 == format!("{nets} {unit}")).count();
        assert_eq!(count(&format!("{0}_top {0}_bot", roles[0])), array.units[0] as usize, "{}", array.name);
        assert_eq!(count(&format!("{0}_top {0}_bot", roles[1])), array.units[1] as usize, "{}", array.name);
        let dummies = array.units(&kit).unwrap().iter().filter(|(slot, _)| *slot == Slot::Dummy).count();
        assert_eq!(count("vss vss"), dummies, "{}", array.name);
        assert_eq!(lines.len(), array.units(&kit).unwrap().len());
    }
}

#[test]
fn the_placed_units_and_the_array_draw_exactly_the_described_wiring() {
    let kit = kit();
    for array in drawn_arrays().into_iter().chain(arrays()) {
        let wires = array.wiring(&kit).unwrap();
        let outline = array.outline(&kit).unwrap();
        let mut described: Vec<(Layer, Rect)> = wires
            .iter()
            .map(|wire| (wire.layer, wire.rect))
            .chain([(Layer::PrBoundary, outline)])
            .map(|(layer, r)| (layer, r.shift(-outline.x0, -outline.y0)))
            .collect();
        let mut drawn: Vec<(Layer, Rect)> =
            Cell::leaf(&kit, &array).unwrap().flatten().shapes.into_iter().map(|shape| (shape.layer, shape.rect)).collect();
        let key = |(layer, r): &(Layer, Rect)| (layer.name(), r.x0, r.y0, r.x1, r.y1);
        described.sort_by_key(key);
        drawn.sort_by_key(key);
        assert_eq!(drawn.len(), described.len(), "{}", array.name);
        assert!(drawn == described, "{}: the drawn shapes differ from the wiring", array.name);
    }
}

#[test]
fn below_the_frame_metal4_holds_only_the_exits_and_a_shield_between_the_two_capacitors() {
    let kit = kit();
    for array in drawn_arrays().into_iter().chain(arrays()) {
        let wires = array.wiring(&kit).unwrap();
        let frame = wires.iter().filter(|w| w.layer == Layer::Metal5 && w.net == "vss").map(|w| w.rect.y0).min().unwrap();
        let below: Vec<&Wire> = wires.iter().filter(|w| w.layer == Layer::Metal4 && w.rect.y0 < frame).collect();
        let exits: Vec<&Wire> = below.iter().copied().filter(|w| w.net != "vss").collect();
        let bars = on(&wires, Layer::Metal3);
        let mut shields = 0;
        for wire in below.iter().filter(|w| w.net == "vss") {
            let r = wire.rect;
            assert!(!bars.iter().any(|bar| overlap(bar, &r)), "{}: vss Metal4 {r:?} crosses a bottom-plate bar", array.name);
            let left = exits.iter().filter(|e| e.rect.x1 <= r.x0).max_by_key(|e| e.rect.x1);
            let right = exits.iter().filter(|e| e.rect.x0 >= r.x1).min_by_key(|e| e.rect.x0);
            match (left, right) {
                (Some(left), Some(right)) if left.net != right.net => shields += 1,
                _ => panic!("{}: vss Metal4 {r:?} below the frame shields no exit from the other capacitor's", array.name),
            }
        }
        assert_eq!(shields, 2, "{}", array.name);
    }
}

#[test]
fn no_bottom_plate_metal4_runs_on_under_a_dummy_beyond_its_last_unit() {
    let kit = kit();
    for array in drawn_arrays().into_iter().chain(arrays()) {
        let wires = array.wiring(&kit).unwrap();
        let plates = array.plates(&kit).unwrap();
        for (slot, role) in [(Slot::A, &array.roles[0]), (Slot::B, &array.roles[1])] {
            let net = format!("{role}_bot");
            for wire in wires.iter().filter(|w| w.layer == Layer::Metal4 && w.net == net) {
                let Some(last) = plates.iter().filter(|(s, p)| *s == slot && overlap(p, &wire.rect)).map(|(_, p)| p.y1).max() else {
                    continue;
                };
                for (_, dummy) in plates.iter().filter(|(s, p)| *s == Slot::Dummy && overlap(p, &wire.rect)) {
                    assert!(dummy.y1 <= last, "{}: {net} Metal4 {:?} runs on under the dummy at {dummy:?}", array.name, wire.rect);
                }
            }
        }
    }
}

#[test]
fn every_vss_metal4_piece_is_tied_down_by_a_via() {
    let kit = kit();
    for array in drawn_arrays().into_iter().chain(arrays()) {
        let wires = array.wiring(&kit).unwrap();
        let vias: Vec<&Wire> = wires.iter().filter(|w| w.layer == Layer::Via4 && w.net == "vss").collect();
        for wire in wires.iter().filter(|w| w.layer == Layer::Metal4 && w.net == "vss") {
            assert!(vias.iter().any(|via| overlap(&via.rect, &wire.rect)), "{}: vss Metal4 {:?} floats", array.name, wire.rect);
        }
    }
}

#[test]
fn every_top_plate_line_ends_at_its_outermost_jumper_or_at_the_edge() {
    let kit = kit();
    for array in drawn_arrays().into_iter().chain(arrays()) {
        let wires = array.wiring(&kit).unwrap();
        let outline = wires.iter().map(|w| w.rect).reduce(|a, b| a.union(&b)).unwrap();
        let plates = array.plates(&kit).unwrap();
        let straps: Vec<&Wire> = wires.iter().filter(|w| w.layer == Layer::TopMetal2).collect();
        // the lines run in the gaps between the plate columns
        let lines = straps.iter().filter(|w| {
            w.rect.height() > w.rect.width() && !plates.iter().any(|(_, p)| p.x0 < w.rect.x1 && w.rect.x0 < p.x1)
        });
        let mut count = 0;
        for line in lines {
            count += 1;
            let r = line.rect;
            let joined = straps.iter().filter(|w| w.net == line.net && w.rect != r && overlap(&w.rect, &r));
            let lower = joined.clone().any(|w| w.rect.y0 == r.y0);
            let upper = r.y1 == outline.y1 || joined.clone().any(|w| w.rect.y1 == r.y1);
            assert!(lower && upper, "{}: the {} line {r:?} runs past its last connection", array.name, line.net);
        }
        let mut columns: Vec<i64> = plates.iter().map(|(_, p)| p.x0).collect();
        columns.sort();
        columns.dedup();
        assert_eq!(count, columns.len() - 1, "{}: one line in every gap", array.name);
    }
}

/// The cuts an array draws, each with the layer below it (the MIM under Vmim) and the metal above it.
const CUTS: [Cut; 5] = [Cut::Via3, Cut::Via4, Cut::TopVia1, Cut::TopVia2, Cut::Vmim];

/// Cuts among `wires` that do not lie wholly on shapes of their own net on the layer below and on the layer
/// above them, with the layer that leaves part of the cut bare.
fn hanging_cuts(wires: &[Wire]) -> Vec<(Rect, Layer)> {
    let mut hanging = Vec::new();
    for cut in CUTS {
        let below = cut.lower().map_or(Layer::Mim, |metal| metal.layer());
        for wire in wires.iter().filter(|w| w.layer == cut.layer()) {
            for layer in [below, cut.upper().layer()] {
                let metal: Vec<Rect> = wires.iter().filter(|w| w.layer == layer && w.net == wire.net).map(|w| w.rect).collect();
                if covered(&metal, wire.rect) != wire.rect.width() * wire.rect.height() {
                    hanging.push((wire.rect, layer));
                }
            }
        }
    }
    hanging
}

#[test]
fn every_cut_lies_wholly_on_its_own_net_below_and_above_it() {
    let kit = kit();
    for array in drawn_arrays().into_iter().chain(arrays()) {
        let wires = array.wiring(&kit).unwrap();
        for cut in CUTS {
            assert!(wires.iter().any(|w| w.layer == cut.layer()), "{}: draws no {:?}", array.name, cut);
        }
        let hanging = hanging_cuts(&wires);
        assert!(hanging.is_empty(), "{}: cuts not wholly on their metals: {hanging:?}", array.name);
    }
}

/// The Metal5 landings of the ring stacks in cap_cm, where the frame's band alone leaves every TopVia1 partly
/// bare: without them all ten hang, and with their inner edge one grid step short of the via's edge as well.
#[test]
fn a_top_via1_that_leaves_its_metal5_by_one_grid_step_is_found() {
    let kit = kit();
    let array = drawn_arrays().into_iter().find(|a| a.name == "cap_cm").unwrap();
    let wires = array.wiring(&kit).unwrap();
    let vias: Vec<Rect> = on(&wires, Layer::TopVia1);
    assert_eq!(vias.len(), 10);
    let enclosure = kit.nm("TV1_c").unwrap();
    let outline = wires.iter().map(|w| w.rect).reduce(|a, b| a.union(&b)).unwrap();
    let middle = (outline.y0 + outline.y1) / 2;
    let is_landing = |w: &Wire| w.layer == Layer::Metal5 && vias.iter().any(|v| v.grow(enclosure) == w.rect);
    assert_eq!(wires.iter().filter(|w| is_landing(w)).count(), 10, "one Metal5 landing under every TopVia1");

    let without: Vec<Wire> = wires.iter().filter(|w| !is_landing(w)).cloned().collect();
    let hanging = hanging_cuts(&without);
    assert_eq!(hanging.len(), 10);
    assert!(hanging.iter().all(|(_, layer)| *layer == Layer::Metal5));

    // a landing that ends at the via's own inner edge still holds it; one grid step less does not
    for (step, expected) in [(0, 0), (kit.grid(), 10)] {
        let shortened: Vec<Wire> = wires
            .iter()
            .map(|w| {
                if !is_landing(w) {
                    return w.clone();
                }
                let via = vias.iter().find(|v| v.grow(enclosure) == w.rect).unwrap();
                let mut rect = w.rect;
                // the inner edge faces the array: up for the south stacks, down for the north ones
                if via.y1 < middle {
                    rect.y1 = via.y1 - step;
                } else {
                    rect.y0 = via.y0 + step;
                }
                Wire { rect, ..w.clone() }
            })
            .collect();
        assert_eq!(hanging_cuts(&shortened).len(), expected, "landing {step} nm short of the via's edge");
    }
}
