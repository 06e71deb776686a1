use std::path::PathBuf;

use praxsize::cells::mos::RowRules;
use praxsize::cells::{GuardRing, Mos, Pair, Polarity};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::views::{CellViews, Layout, Rect};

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
        let mut moved = layout.clone();
        moved.normalise();
        moved.check_grid(kit.grid()).unwrap();
        assert_eq!(moved.bbox().map(|b| (b.x0, b.y0)), Some((0, 0)));
    }
}

#[test]
fn pair_devices_have_equal_drawn_size_and_one_centroid() {
    let kit = kit();
    for (fingers, rows) in [(4, 1), (8, 1), (8, 2), (16, 2)] {
        let pair = Pair { rows, ..pair(Polarity::N, 2_500 * fingers as i64, fingers) };
        let gates = pair.channels(&kit).unwrap();
        let (ga, gb) = (0, 1);
        for net in [ga, gb] {
            let own: Vec<&Rect> = gates.iter().filter(|(n, _)| *n == net).map(|(_, r)| r).collect();
            assert_eq!(own.len(), fingers as usize);
            assert!(own.iter().all(|r| r.width() == pair.l && r.height() == pair.w / fingers as i64));
        }
        let centroid = |net: usize| -> (i64, i64) {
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
    let width_of = |p: &Pair| p.netlist(&kit).unwrap().devices[0].params[0].1.clone();
    assert_eq!(width_of(&narrow), "8u");
    assert_eq!(width_of(&wide), "12u");
    let activ_height = |p: &Pair| p.layout(&kit).unwrap().on("Activ.drawing").next().unwrap().height();
    assert_eq!(activ_height(&narrow), 2_000);
    assert_eq!(activ_height(&wide), 3_000);
    let netlist = narrow.netlist(&kit).unwrap();
    assert_eq!(netlist.ports, ["ga", "gb", "da", "db", "s", "vdd"]);
    let pins: Vec<String> = narrow.layout(&kit).unwrap().pins.iter().map(|p| p.name.clone()).collect();
    for port in &netlist.ports {
        assert!(pins.contains(port), "port {port} has no pin");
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
    assert!(three_rows.netlist(&kit).is_err());
    let short = Pair { l: 400, ..pair(Polarity::N, 10_000, 4) };
    assert!(short.netlist(&kit).is_err(), "0.4 um is below the thick-oxide nmos minimum");
    let off_grid = pair(Polarity::N, 10_002, 4);
    assert!(off_grid.netlist(&kit).is_err());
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
        let drawn = p.row(2_500, 0).draw(&RowRules::from_kit(kit).unwrap(), &mut layout).unwrap();
        drawn.gate_pads[1].y0 - drawn.activ.y1
    };
    assert_eq!(pad_bottom(&wider) - pad_bottom(&kit), 100);
}

#[test]
fn mos_netlist_carries_its_size_and_dummies() {
    let kit = kit();
    let mos = Mos { name: "m".into(), polarity: Polarity::N, w: 6_000, l: 500, fingers: 2, dummies: true };
    let netlist = mos.netlist(&kit).unwrap();
    assert_eq!(netlist.devices.len(), 3);
    assert_eq!(netlist.devices[0].params[..3], [("w".into(), "6u".into()), ("l".into(), "0.5u".into()), ("ng".into(), "2".into())]);
    assert!(netlist.devices[1..].iter().all(|d| d.nets[..3].iter().all(|n| n == "s")));
    let odd = Mos { fingers: 3, w: 6_000, ..mos.clone() };
    assert_eq!(odd.netlist(&kit).unwrap().devices[2].nets[..3], ["d", "d", "d"]);
    let short = Mos { l: 300, ..mos };
    assert!(short.layout(&kit).is_err());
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
        for error in [cell.netlist(&kit).map(|_| ()).unwrap_err(), cell.layout(&kit).map(|_| ()).unwrap_err()] {
            assert!(error.to_string().contains(expected), "'{expected}' not in '{error}'");
        }
    }
    let narrow = pair(Polarity::P, 400, 4);
    assert!(narrow.netlist(&kit).unwrap_err().to_string().contains("(Act_a)"));
}
