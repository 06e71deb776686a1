use std::path::PathBuf;

use praxsize::blocks::read_design;
use praxsize::cells::{edge, Resistor};
use praxsize::kit::layers::{Layer, Metal};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::views::{Cell, CellViews};

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), KIT_NAME).unwrap()
}

fn resistor(w: i64, l: i64, segments: u32) -> Resistor {
    Resistor { name: "res".into(), w, l, segments }
}

fn refusal(resistor: &Resistor) -> String {
    format!("{:#}", Cell::leaf(&kit(), resistor).unwrap_err())
}

const ENTRY: &str = "[[cell]]\nkind = \"resistor\"\nname = \"res_cm\"\nw_um = 1.0\nl_um = 20.0\nsegments = 8\n";

fn design_refusal(text: &str) -> String {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("design.toml");
    std::fs::write(&path, text).unwrap();
    format!("{:#}", read_design(&kit(), &path).unwrap_err())
}

#[test]
fn one_rhigh_per_segment_from_a_to_b_and_two_shorted_dummies() {
    let kit = kit();
    let cell = Cell::leaf(&kit, &resistor(1_000, 20_000, 8)).unwrap();
    assert_eq!(cell.port_names(), ["a", "b", "vss"]);

    let (segments, dummies): (Vec<_>, Vec<_>) = cell.devices.iter().partition(|device| !device.name.starts_with("XRD"));
    assert_eq!(segments.len(), 8);
    let names: Vec<&str> = segments.iter().map(|device| device.name.as_str()).collect();
    assert_eq!(names, ["XR1", "XR2", "XR3", "XR4", "XR5", "XR6", "XR7", "XR8"]);
    assert_eq!(segments[0].nets, ["a", "n1", "vss"]);
    assert_eq!(segments[3].nets, ["n3", "n4", "vss"]);
    assert_eq!(segments[7].nets, ["n7", "b", "vss"]);
    for pair in segments.windows(2) {
        assert_eq!(pair[0].nets[1], pair[1].nets[0]);
    }
    for device in cell.devices.iter() {
        assert_eq!(device.model, "rhigh");
        let params: Vec<(&str, &str)> = device.params.iter().map(|(key, value)| (key.as_str(), value.as_str())).collect();
        assert_eq!(params, [("w", "1u"), ("l", "20u"), ("b", "0"), ("m", "1")]);
    }
    assert_eq!(dummies.len(), 2);
    assert!(dummies.iter().all(|device| device.nets == ["vss", "vss", "vss"]));
}

#[test]
fn the_bars_keep_the_kit_space_and_the_pins_mirror_each_other() {
    let kit = kit();
    let cell = Cell::leaf(&kit, &resistor(1_000, 20_000, 8)).unwrap();
    let mut bodies: Vec<_> = cell.layout.on(Layer::PolyRes).copied().collect();
    bodies.sort();
    assert_eq!(bodies.len(), 10);
    for pair in bodies.windows(2) {
        assert_eq!((pair[0].width(), pair[0].height()), (1_000, 20_000));
        assert!(pair[1].x0 - pair[0].x1 >= kit.nm("Gat_b").unwrap());
    }

    let width = cell.bbox().unwrap().x1;
    let margin = edge::margin(&kit, Layer::Metal3).unwrap();
    let pin = |name: &str| cell.layout.pins.iter().find(|pin| pin.name == name).unwrap().clone();
    let (a, b) = (pin("a"), pin("b"));
    assert_eq!((a.metal, b.metal), (Metal::Metal3, Metal::Metal3));
    assert_eq!((a.rect.y0, b.rect.y0), (margin, margin));
    assert_eq!((b.rect.x0, b.rect.x1), (width - a.rect.x1, width - a.rect.x0));
}

#[test]
fn an_odd_count_brings_b_out_at_the_north_edge() {
    let kit = kit();
    let cell = Cell::leaf(&kit, &resistor(500, 5_000, 3)).unwrap();
    let top = cell.bbox().unwrap().y1;
    let b = cell.layout.pins.iter().find(|pin| pin.name == "b").unwrap();
    assert_eq!(b.rect.y1, top - edge::margin(&kit, Layer::Metal3).unwrap());
    cell.layout.check_grid(kit.grid()).unwrap();
    assert_eq!(resistor(500, 5_000, 3).layout(&kit).unwrap().on(Layer::PolyRes).count(), 5);
}

#[test]
fn zero_segments_are_refused() {
    let error = refusal(&resistor(1_000, 20_000, 0));
    assert!(error.contains("res: segments = 0"), "{error}");
}

#[test]
fn a_bar_below_the_kit_minimums_is_refused() {
    let error = refusal(&resistor(450, 20_000, 8));
    assert!(error.contains("res: w = 450 nm is below the kit minimum of 500 nm"), "{error}");
    let error = refusal(&resistor(1_000, 400, 8));
    assert!(error.contains("res: l = 400 nm is below the kit minimum of 500 nm"), "{error}");
}

#[test]
fn a_size_off_the_grid_is_refused() {
    let error = refusal(&resistor(1_002, 20_000, 8));
    assert!(error.contains("res: w = 1002 nm is off the 5 nm grid"), "{error}");
    let error = design_refusal(&ENTRY.replace("l_um = 20.0", "l_um = 20.0025"));
    assert!(error.contains("resistor res_cm: l_um = 20.0025 is off the 5 nm grid"), "{error}");
}

#[test]
fn an_unknown_field_in_the_design_entry_is_refused() {
    let error = design_refusal(&format!("{ENTRY}dummies = true\n"));
    assert!(error.contains("unknown field `dummies`"), "{error}");
    let error = design_refusal(&ENTRY.replace("segments = 8\n", ""));
    assert!(error.contains("missing field `segments`"), "{error}");
}
