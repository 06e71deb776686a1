//! gm/ID tables of the thick-oxide devices, swept in ngspice from the kit's own models.

pub mod deck;
pub mod lookup;
pub mod raw;
pub mod run;
pub mod table;

pub use lookup::{extreme, Bias, Point, Sense, Tables};
pub use table::{Corner, Grid, Header, Table, TEMPERATURES};

/// FNV-1a, 64 bits: change detection for decks, model files and table data, not security.
pub fn fnv64(bytes: &[u8]) -> u64 {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= u64::from(*byte);
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    hash
}

/// Several inputs hashed as one, each with its length so that no two splits collide.
pub fn fnv64_parts(parts: &[&[u8]]) -> u64 {
    let mut joined = Vec::new();
    for part in parts {
        joined.extend_from_slice(&(part.len() as u64).to_le_bytes());
        joined.extend_from_slice(part);
    }
    fnv64(&joined)
}
