//! The kit and the tables that `make tables` writes into build/tables, shared by the table tests.

use std::path::PathBuf;

use praxsize::cells::Polarity;
use praxsize::gmid::table::{self, Corner};
use praxsize::gmid::Tables;
use praxsize::kit::{Kit, KIT_NAME};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").expect("tests need PDK_ROOT")), KIT_NAME).unwrap()
}

/// The built tables; a missing table fails the test, it never skips it.
pub fn tables() -> Tables {
    let dir = root().join("build/tables");
    assert!(table::path(&dir, Polarity::N, Corner::Tt, 27).exists(), "{} holds no tables; run make tables first", dir.display());
    Tables::open(&dir, &kit()).unwrap()
}
