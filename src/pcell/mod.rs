pub mod guard_ring;
pub mod mos;
pub mod tap_strip;
pub mod via_stack;

use std::collections::BTreeMap;

use crate::geom::{Layout, Rect};
use crate::tech::Layer;

/// a named shape that routing connects to
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Drawn {
    pub layout: Layout,
    pub terminals: BTreeMap<String, Terminal>,
}

impl Drawn {
    pub fn terminal(&self, name: &str) -> Terminal {
        match self.terminals.get(name) {
            Some(t) => t.clone(),
            None => panic!("no terminal {name}"),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParamError {
    pub parameter: &'static str,
    pub message: String,
}

impl std::fmt::Display for ParamError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "parameter {}: {}", self.parameter, self.message)
    }
}
