//! Cells that compose: declared ports in every view, placed instances in GDS and netlist, and the
//! twin_n block of two mos_n placements.

use std::path::PathBuf;
use std::process::Command;
use std::sync::Arc;

use praxsize::blocks::stack::Stack;
use praxsize::blocks::twin::Twin;
use praxsize::cells::{edge, Mos, Pair, Polarity};
use praxsize::kit::layers::{Layer, Metal, Purpose};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::views::{self, Cell, Direction, Instance, Layout, Port, Rect, Transform, Use};

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), KIT_NAME).unwrap()
}

/// The mos_n of the design file.
fn mos_n(kit: &Kit) -> Arc<Cell> {
    let mos = Mos { name: "mos_n".into(), polarity: Polarity::N, w: 9_000, l: 500, fingers: 3, dummies: true };
    Arc::new(Cell::leaf(kit, &mos).unwrap())
}

fn twin(kit: &Kit) -> Cell {
    Twin { name: "twin_n".into(), device: mos_n(kit) }.build(kit).unwrap()
}

fn pins(cell: &Cell, name: &str) -> Vec<Rect> {
    let own: Vec<views::Pin> = cell.layout.pins.iter().filter(|pin| pin.name == name).cloned().collect();
    sorted_rects(&own)
}

#[test]
fn a_mirrored_placement_carries_its_pins_and_its_connections() {
    let kit = kit();
    let device = mos_n(&kit);
    let block = twin(&kit);
    let width = device.bbox().unwrap().x1;
    let [left, right] = &block.instances[..] else { panic!("two placements") };
    // the gate bar below lifts both placements by its width
    let lift = left.transform.dy;
    assert!(lift > 0);
    assert_eq!(left.transform, Transform::translate(0, lift));
    assert_eq!(right.transform, Transform::mirror_y(2 * width, lift));

    // every pin of the mirrored placement is the child's pin with x sent to 2W - x
    for port in device.port_names() {
        let own: Vec<Rect> = device.layout.pins.iter().filter(|pin| pin.name == port).map(|pin| pin.rect.shift(0, lift)).collect();
        let placed: Vec<Rect> = right.pins(port).iter().map(|pin| pin.rect).collect();
        let mirrored: Vec<Rect> = own.iter().map(|r| Rect::new(2 * width - r.x1, r.y0, 2 * width - r.x0, r.y1)).collect();
        assert_eq!(placed, mirrored, "{port}");
        let unmoved: Vec<Rect> = left.pins(port).iter().map(|pin| pin.rect).collect();
        assert_eq!(unmoved, own, "{port}");
    }

    // the block's drain and source pins are those of its placements, as mirror images about its axis
    let axis = 2 * width;
    for (a, b) in [("da", "db"), ("sa", "sb")] {
        let (a, b) = (pins(&block, a), pins(&block, b));
        assert_eq!(a.len(), 1);
        assert_eq!(a[0].x0 + b[0].x1, axis, "{a:?} against {b:?}");
        assert_eq!((a[0].y0, a[0].y1), (b[0].y0, b[0].y1));
    }
    assert_eq!(pins(&block, "da"), sorted_rects(&left.pins("d")));
    assert_eq!(pins(&block, "db"), sorted_rects(&right.pins("d")));

    // both gates meet on the one gate net, each drain and source on its own
    assert_eq!((left.net("g"), right.net("g")), (Some("g"), Some("g")));
    assert_eq!((left.net("d"), right.net("d")), (Some("da"), Some("db")));
    assert_eq!((left.net("s"), right.net("s")), (Some("sa"), Some("sb")));
    let text = views::spice::text(&block);
    assert!(text.contains("\nXA da g sa vss mos_n\n"), "{text}");
    assert!(text.contains("\nXB db g sb vss mos_n\n"), "{text}");
    assert_eq!(text.matches(".subckt mos_n ").count(), 1, "{text}");
    assert!(text.find(".subckt mos_n ").unwrap() < text.find(".subckt twin_n ").unwrap());
    assert!(text.contains(".subckt twin_n da db g sa sb vss\n"), "{text}");
}

fn sorted_rects(pins: &[views::Pin]) -> Vec<Rect> {
    let mut rects: Vec<Rect> = pins.iter().map(|pin| pin.rect).collect();
    rects.sort();
    rects
}

#[test]
fn the_block_pins_sit_on_its_edges() {
    let kit = kit();
    let block = twin(&kit);
    let outline = block.bbox().unwrap();
    let margin = edge::margin(&kit, Layer::Metal3).unwrap();
    assert_eq!((outline.x0, outline.y0), (0, 0));
    let gate = pins(&block, "g");
    assert_eq!(gate.len(), 1);
    assert_eq!(gate[0].y0, outline.y0 + margin, "the gate leaves at the south edge");
    for port in ["da", "db", "sa", "sb"] {
        for pin in pins(&block, port) {
            assert_eq!(pin.y1, outline.y1 - margin, "{port} leaves at the north edge");
        }
    }
    let found = edge::breaches(&kit, &block.flatten(), outline).unwrap();
    assert!(found.is_empty(), "{}", found[0]);
    assert!(block.layout.pins.iter().all(|pin| pin.metal == Metal::Metal3 || pin.name == "vss"));
    assert_eq!(block.port_names(), ["da", "db", "g", "sa", "sb", "vss"]);
}

#[test]
fn the_gds_holds_each_child_once_and_places_it_by_reference() {
    use gds21::GdsElement;
    let kit = kit();
    let library = views::gds::library(&kit, &twin(&kit)).unwrap();
    let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, ["mos_n", "twin_n"]);
    let refs: Vec<_> = library.structs[1]
        .elems
        .iter()
        .filter_map(|elem| match elem {
            GdsElement::GdsStructRef(r) => Some(r),
            _ => None,
        })
        .collect();
    assert_eq!(refs.len(), 2);
    assert!(refs.iter().all(|r| r.name == "mos_n"));
    assert!(refs[0].strans.is_none());
    let strans = refs[1].strans.as_ref().expect("the mirrored placement has a transform");
    assert!(strans.reflected);
    assert_eq!(strans.angle, Some(180.0));
}

#[test]
fn the_lef_takes_direction_and_use_from_the_declared_ports() {
    let kit = kit();
    let text = lef21::LefLibrary::to_string(&views::lef::library(&twin(&kit)).unwrap()).unwrap();
    let pin = |name: &str| -> String {
        let start = text.find(&format!("PIN {name} ")).unwrap_or_else(|| panic!("no PIN {name}"));
        let end = text[start..].find(&format!("END {name}")).unwrap() + start;
        text[start..end].to_string()
    };
    assert!(pin("g").contains("DIRECTION INPUT") && pin("g").contains("USE SIGNAL"));
    assert!(pin("da").contains("DIRECTION OUTPUT"));
    assert!(pin("sa").contains("DIRECTION INOUT"));
    assert!(pin("vss").contains("USE GROUND"));
    let mos_p = Mos { name: "mos_p".into(), polarity: Polarity::P, w: 6_000, l: 400, fingers: 2, dummies: false };
    let mos_p = Cell::leaf(&kit, &mos_p).unwrap();
    let text = lef21::LefLibrary::to_string(&views::lef::library(&mos_p).unwrap()).unwrap();
    assert!(text.contains("PIN vdd") && text.contains("USE POWER"), "{text}");
    assert!(!text.contains("USE GROUND"), "{text}");
}

/// A layout with one Metal1 pin per name.
fn pinned(names: &[&str]) -> Layout {
    let mut layout = Layout::default();
    for (index, name) in names.iter().enumerate() {
        let rect = Rect::new(0, 1000 * index as i64, 500, 1000 * index as i64 + 500);
        layout.add(Layer::Metal1, rect);
        layout.pin(name, Metal::Metal1, rect);
    }
    layout
}

#[test]
fn a_declared_port_without_a_pin_or_a_pin_without_a_port_is_refused() {
    let kit = kit();
    let make = |ports: Vec<Port>, pins: &[&str]| Cell::new(&kit, "c", ports, Vec::new(), Vec::new(), pinned(pins));
    assert!(make(vec![Port::input("a"), Port::output("y")], &["a", "y"]).is_ok());
    let error = make(vec![Port::input("a"), Port::output("y")], &["a"]).unwrap_err().to_string();
    assert!(error.contains("port y has no pin"), "{error}");
    let error = make(vec![Port::input("a")], &["a", "y"]).unwrap_err().to_string();
    assert!(error.contains("pin y belongs to no declared port"), "{error}");
    let error = make(vec![Port::input("a"), Port::output("a")], &["a"]).unwrap_err().to_string();
    assert!(error.contains("declared twice"), "{error}");
    assert!(make(vec![Port::input("a b")], &["a b"]).is_err());
    assert!(make(Vec::new(), &[]).is_err());
}

#[test]
fn an_instance_must_connect_every_port_of_its_child_once() {
    let kit = kit();
    let child = Arc::new(Cell::new(&kit, "leaf", vec![Port::input("a"), Port::output("y")], Vec::new(), Vec::new(), pinned(&["a", "y"])).unwrap());
    let place = |name: &str, connections: &[(&str, &str)]| Instance::new(name, &child, Transform::IDENTITY, connections);
    assert!(place("X1", &[("a", "n1"), ("y", "n2")]).is_ok());
    let errors = [
        (place("X1", &[("a", "n1")]).unwrap_err().to_string(), "port y of leaf is not connected"),
        (place("X1", &[("a", "n1"), ("y", "n2"), ("y", "n3")]).unwrap_err().to_string(), "connected twice"),
        (place("X1", &[("a", "n1"), ("y", "n2"), ("z", "n3")]).unwrap_err().to_string(), "leaf has no port z"),
        (place("M1", &[("a", "n1"), ("y", "n2")]).unwrap_err().to_string(), "must be X"),
        (place("X1", &[("a", "n 1"), ("y", "n2")]).unwrap_err().to_string(), "is not a name"),
    ];
    for (error, expected) in errors {
        assert!(error.contains(expected), "'{expected}' not in '{error}'");
    }
}

#[test]
fn two_different_children_may_not_share_a_name() {
    let kit = kit();
    let one = Arc::new(Cell::new(&kit, "leaf", vec![Port::input("a")], Vec::new(), Vec::new(), pinned(&["a"])).unwrap());
    let mut other_layout = pinned(&["a"]);
    other_layout.add(Layer::Metal2, Rect::new(0, 0, 300, 300));
    let other = Arc::new(Cell::new(&kit, "leaf", vec![Port::input("a")], Vec::new(), Vec::new(), other_layout).unwrap());
    let same = Arc::new((*one).clone());
    let parent = |second: &Arc<Cell>| {
        let instances = vec![
            Instance::new("X1", &one, Transform::IDENTITY, &[("a", "a")]).unwrap(),
            Instance::new("X2", second, Transform::translate(5_000, 0), &[("a", "a")]).unwrap(),
        ];
        Cell::new(&kit, "top", vec![Port::input("a")], Vec::new(), instances, pinned(&["a"]))
    };
    assert!(parent(&same).is_ok());
    let error = parent(&other).unwrap_err().to_string();
    assert!(error.contains("two different cells are both named leaf"), "{error}");
}

#[test]
fn a_cell_is_moved_to_the_origin_with_its_placements() {
    let kit = kit();
    let child = Arc::new(Cell::new(&kit, "leaf", vec![Port::input("a")], Vec::new(), Vec::new(), pinned(&["a"])).unwrap());
    let mut layout = Layout::default();
    let pin = Rect::new(-4_000, -3_000, -3_500, -2_500);
    layout.add(Layer::Metal1, pin);
    layout.pin("a", Metal::Metal1, pin);
    let instance = Instance::new("X1", &child, Transform::translate(-1_000, -1_000), &[("a", "a")]).unwrap();
    let cell = Cell::new(&kit, "top", vec![Port::input("a")], Vec::new(), vec![instance], layout).unwrap();
    assert_eq!(cell.bbox().unwrap(), Rect::new(0, 0, 3_500, 2_500));
    assert_eq!(cell.instances[0].transform, Transform::translate(3_000, 2_000));
    assert_eq!(cell.layout.pins[0].rect, Rect::new(0, 0, 500, 500));
    let mut odd = pinned(&["a"]);
    odd.add(Layer::Metal2, Rect::new(0, 0, 302, 300));
    let error = format!("{:#}", Cell::new(&kit, "top", vec![Port::input("a")], Vec::new(), vec![], odd).unwrap_err());
    assert!(error.contains("off the 5 nm grid"), "{error}");
}

/// A block with mos_n placed in all eight orientations, every gate on one net.
fn every_orientation(kit: &Kit) -> Cell {
    let device = mos_n(kit);
    let mut instances = Vec::new();
    for k in 0..8 {
        let transform = Transform { reflect: k >= 4, turns: (k % 4) as u8, dx: 20_000 * k as i64, dy: 0 };
        let (d, s) = (format!("d{k}"), format!("s{k}"));
        let connections = [("d", d.as_str()), ("g", "g"), ("s", s.as_str()), ("vss", "vss")];
        instances.push(Instance::new(&format!("X{k}"), &device, transform, &connections).unwrap());
    }
    let mut layout = Layout::default();
    for port in ["g", "vss"] {
        for pin in instances[0].pins(port) {
            layout.pin(port, pin.metal, pin.rect);
        }
    }
    Cell::new(kit, "orientations", vec![Port::input("g"), Port::ground("vss")], Vec::new(), instances, layout).unwrap()
}

/// Every drawn box of the cell's GDS as KLayout flattens it: "layer/datatype x0 y0 x1 y1" lines.
fn klayout_flat(gds: &std::path::Path, cell: &str) -> Vec<String> {
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE names the Python that has the klayout module");
    let script = r#"
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
for index in layout.layer_indexes():
    info = layout.get_info(index)
    it = top.begin_shapes_rec(index)
    while not it.at_end():
        shape = it.shape()
        if shape.is_box() or shape.is_polygon():
            box = shape.bbox().transformed(it.trans())
            print(f"{info.layer}/{info.datatype} {box.left} {box.bottom} {box.right} {box.top}")
        it.next()
"#;
    let output = Command::new(&python).args(["-c", script, gds.to_str().unwrap(), cell]).output().unwrap_or_else(|e| panic!("{python}: {e}"));
    assert!(output.status.success(), "KLayout failed: {}", String::from_utf8_lossy(&output.stderr));
    let mut lines: Vec<String> = String::from_utf8(output.stdout).unwrap().lines().map(str::to_string).collect();
    lines.sort();
    lines
}

#[test]
fn klayout_flattens_the_placements_where_praxsize_puts_them() {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    for cell in [twin(&kit), every_orientation(&kit), pair_stack(&kit)] {
        let path = folder.path().join(format!("{}.gds", cell.name));
        views::gds::write(&kit, &cell, &path).unwrap();
        let mut ours: Vec<String> = cell
            .flatten()
            .shapes
            .iter()
            .map(|shape| {
                let (layer, datatype) = kit.layer(shape.layer, Purpose::Drawing).unwrap();
                let r = shape.rect;
                format!("{layer}/{datatype} {} {} {} {}", r.x0, r.y0, r.x1, r.y1)
            })
            // the pins of this cell, and those of each placed child where it is placed
            .chain(cell.layout.pins.iter().cloned().chain(cell.instances.iter().flat_map(|instance| {
                instance.cell.port_names().into_iter().flat_map(|port| instance.pins(port)).collect::<Vec<_>>()
            })).map(|pin| {
                let (layer, datatype) = kit.layer(pin.metal.layer(), Purpose::Pin).unwrap();
                let r = pin.rect;
                format!("{layer}/{datatype} {} {} {} {}", r.x0, r.y0, r.x1, r.y1)
            }))
            .collect();
        ours.sort();
        let theirs = klayout_flat(&path, &cell.name);
        assert!(theirs.len() > 100, "{}: KLayout read {} boxes", cell.name, theirs.len());
        assert_eq!(ours, theirs, "{}", cell.name);
    }
}

#[test]
fn the_flattened_block_is_on_the_grid_and_its_devices_mirror_each_other() {
    let kit = kit();
    let block = twin(&kit);
    let flat = block.flatten();
    flat.check_grid(kit.grid()).unwrap();
    let axis = 2 * mos_n(&kit).bbox().unwrap().x1;
    // every gate, diffusion and contact of one placement has its mirror image in the other
    for layer in [Layer::GatPoly, Layer::Activ, Layer::Cont, Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        let mut shapes: Vec<Rect> = flat.on(layer).copied().collect();
        let mut mirrored: Vec<Rect> = shapes.iter().map(|r| Rect::new(axis - r.x1, r.y0, axis - r.x0, r.y1)).collect();
        shapes.sort();
        mirrored.sort();
        assert_eq!(shapes, mirrored, "{layer}");
    }
    // and each placement holds as many gate fingers as the device cell
    let fingers = mos_n(&kit).layout.on(Layer::GatPoly).count();
    assert_eq!(flat.on(Layer::GatPoly).count(), 2 * fingers);
}

/// The input pair of the design file in either polarity.
fn input_pair(kit: &Kit, polarity: Polarity) -> Arc<Cell> {
    let name = if polarity == Polarity::N { "pair_n" } else { "pair_p" };
    Arc::new(Cell::leaf(kit, &Pair { name: name.into(), polarity, w: 20_000, l: 1_000, fingers: 8, rows: 2 }).unwrap())
}

/// pair_n placed on pair_p, west edges level.
fn pair_stack(kit: &Kit) -> Cell {
    Stack { name: "pair_stack".into(), lower: input_pair(kit, Polarity::P), upper: input_pair(kit, Polarity::N) }.build(kit).unwrap()
}

#[test]
fn the_stack_places_pair_n_on_pair_p_and_names_each_port_by_its_pair() {
    let kit = kit();
    let (lower, upper) = (input_pair(&kit, Polarity::P), input_pair(&kit, Polarity::N));
    let block = pair_stack(&kit);
    let [placed_lower, placed_upper] = &block.instances[..] else { panic!("two placements") };
    assert_eq!(placed_lower.transform, Transform::IDENTITY);
    assert_eq!(placed_upper.transform, Transform::translate(0, lower.bbox().unwrap().y1));
    let outline = block.bbox().unwrap();
    assert_eq!(outline, Rect::new(0, 0, lower.bbox().unwrap().x1.max(upper.bbox().unwrap().x1), lower.bbox().unwrap().y1 + upper.bbox().unwrap().y1));

    let signals = ["ga", "gb", "da", "db", "s"];
    let mut expected: Vec<String> = Vec::new();
    for pair in ["pair_p", "pair_n"] {
        expected.extend(signals.iter().map(|port| format!("{pair}_{port}")));
    }
    expected.extend(["vdd".to_string(), "vss".to_string()]);
    assert_eq!(block.port_names(), expected);
    for (port, direction) in [("pair_n_ga", Direction::Input), ("pair_p_db", Direction::Output), ("pair_n_s", Direction::Inout)] {
        assert_eq!(block.port(port).unwrap().direction, direction, "{port}");
    }
    assert_eq!((block.port("vdd").unwrap().use_, block.port("vss").unwrap().use_), (Use::Power, Use::Ground));

    let text = views::spice::text(&block);
    assert!(text.contains("\nXL pair_p_ga pair_p_gb pair_p_da pair_p_db pair_p_s vdd pair_p\n"), "{text}");
    assert!(text.contains("\nXU pair_n_ga pair_n_gb pair_n_da pair_n_db pair_n_s vss pair_n\n"), "{text}");
}

#[test]
fn every_stack_pin_sits_on_its_own_edge_of_the_block() {
    let kit = kit();
    let block = pair_stack(&kit);
    let outline = block.bbox().unwrap();
    let (margin3, margin4) = (edge::margin(&kit, Layer::Metal3).unwrap(), edge::margin(&kit, Layer::Metal4).unwrap());
    let found = edge::breaches(&kit, &block.flatten(), outline).unwrap();
    assert!(found.is_empty(), "{}", found[0]);

    // gates of the lower pair leave south and drains and sources of the upper pair north, as the
    // pairs draw them; the pins that meet at the seam leave west or east on Metal4
    let south = ["pair_p_ga", "pair_p_gb"];
    let north = ["pair_n_da", "pair_n_db", "pair_n_s"];
    let (west, east) = (["pair_p_da", "pair_p_s", "pair_n_ga"], ["pair_p_db", "pair_p_s", "pair_n_gb"]);
    for pin in &block.layout.pins {
        let r = pin.rect;
        let name = pin.name.as_str();
        match pin.metal {
            Metal::Metal3 if south.contains(&name) => assert_eq!(r.y0, outline.y0 + margin3, "{name}"),
            Metal::Metal3 if north.contains(&name) => assert_eq!(r.y1, outline.y1 - margin3, "{name}"),
            Metal::Metal4 if r.x0 == outline.x0 + margin4 => assert!(west.contains(&name), "{name} leaves west"),
            Metal::Metal4 if r.x1 == outline.x1 - margin4 => assert!(east.contains(&name), "{name} leaves east"),
            Metal::Metal1 => assert!(name == "vdd" || name == "vss", "{name}"),
            _ => panic!("{name} on {} at {r:?} is on no edge of {outline:?}", pin.metal.name()),
        }
    }
    for port in west.iter().chain(&east) {
        assert!(!pins(&block, port).is_empty(), "{port} has no pin");
    }

    // each Metal4 pin climbs from its own pair's riser, through one Via3 inside both
    let vias: Vec<Rect> = block.layout.on(Layer::Via3).copied().collect();
    assert_eq!(vias.len(), 6);
    for pin in block.layout.pins.iter().filter(|pin| pin.metal == Metal::Metal4) {
        let (instance, port) = block
            .instances
            .iter()
            .find_map(|instance| pin.name.strip_prefix(&format!("{}_", instance.cell.name)).map(|port| (instance, port)))
            .unwrap();
        let risers = instance.pins(port);
        let landed: Vec<&Rect> = vias.iter().filter(|via| pin.rect.contains(via) && risers.iter().any(|riser| riser.rect.contains(via))).collect();
        assert_eq!(landed.len(), 1, "{}", pin.name);
    }
}

#[test]
fn the_stack_runs_the_lower_pair_out_as_mirror_images() {
    let kit = kit();
    let block = pair_stack(&kit);
    let axis = block.instances[0].bbox().unwrap().x1;
    let line = |name: &str, west: bool| -> Rect {
        let found: Vec<Rect> = pins(&block, name).into_iter().filter(|r| (r.x0 < axis - r.x1) == west).collect();
        assert_eq!(found.len(), 1, "{name}");
        found[0]
    };
    for (a, b) in [("pair_p_da", "pair_p_db"), ("pair_p_s", "pair_p_s")] {
        let (a, b) = (line(a, true), line(b, false));
        assert_eq!((a.x0 + b.x1, a.y0, a.y1), (axis, b.y0, b.y1), "{a:?} against {b:?}");
    }
    // the upper pair is narrower, so gb runs further east than ga runs west, on the same track
    let (ga, gb) = (line("pair_n_ga", true), line("pair_n_gb", false));
    assert_eq!((ga.y0, ga.y1), (gb.y0, gb.y1));
}

#[test]
fn a_stack_refuses_a_cell_it_cannot_place() {
    let kit = kit();
    let stack = |lower: &Arc<Cell>, upper: &Arc<Cell>| {
        let built = Stack { name: "stack".into(), lower: Arc::clone(lower), upper: Arc::clone(upper) }.build(&kit);
        format!("{:#}", built.unwrap_err())
    };
    let (pair_n, pair_p) = (input_pair(&kit, Polarity::N), input_pair(&kit, Polarity::P));

    // both rings on vss
    let error = stack(&mos_n(&kit), &pair_n);
    assert!(error.contains("mos_n and pair_n both have the supply vss"), "{error}");

    // a signal pin away from the north and south edges
    let mut layout = pinned(&["a"]);
    layout.add(Layer::PrBoundary, Rect::new(-500, -500, 1_000, 1_000));
    let loose = Arc::new(Cell::new(&kit, "loose", vec![Port::input("a")], Vec::new(), Vec::new(), layout).unwrap());
    let error = stack(&pair_p, &loose);
    assert!(error.contains("port a of loose has a Metal1 pin") && error.contains("expects a Metal3 riser"), "{error}");

    // a shape one grid step inside the margin, and a schematic with no layout
    let margin = edge::margin(&kit, Layer::Metal3).unwrap();
    let mut near = (*pair_n).clone();
    let outline = near.bbox().unwrap();
    near.layout.add(Layer::Metal3, Rect::new(outline.x0 + margin - kit.grid(), 2_000, outline.x0 + margin + 195, 3_000));
    let error = stack(&pair_p, &Arc::new(near));
    let gap = format!("lies {} nm from the outline", margin - kit.grid());
    assert!(error.contains("pair_n does not keep the edge margin") && error.contains(&gap), "{error}");
    let instance = Instance::new("X1", &pair_n, Transform::IDENTITY, &[("ga", "a"), ("gb", "b"), ("da", "c"), ("db", "d"), ("s", "s"), ("vss", "vss")]).unwrap();
    let sketch = Arc::new(Cell::schematic("sketch", vec![Port::input("a")], vec![instance]).unwrap());
    let error = stack(&pair_p, &sketch);
    assert!(error.contains("sketch has no layout"), "{error}");
}
