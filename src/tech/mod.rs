pub mod rules;

pub use rules::{rule, Rule, RuleKind, RULES};

/// the kit's drawing layers that the cells use
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Pwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Hvtp,
    AreaIdStdCell,
    Boundary,
}

pub struct LayerInfo {
    pub layer: Layer,
    pub name: &'static str,
    pub gds: (i16, i16),
    /// label purpose and pin purpose, where the layer carries ports
    pub label: Option<(i16, i16)>,
    pub pin: Option<(i16, i16)>,
    /// Magic type for a plain shape of this layer, where it has one of its own
    pub magic: Option<&'static str>,
}

pub const LAYERS: &[LayerInfo] = &[
    LayerInfo { layer: Layer::Nwell, name: "nwell", gds: (64, 20), label: Some((64, 5)), pin: Some((64, 16)), magic: Some("nwell") },
    LayerInfo { layer: Layer::Pwell, name: "pwell", gds: (64, 44), label: Some((64, 59)), pin: Some((122, 16)), magic: Some("pwell") },
    LayerInfo { layer: Layer::Diff, name: "diff", gds: (65, 20), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Tap, name: "tap", gds: (65, 44), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Poly, name: "poly", gds: (66, 20), label: None, pin: None, magic: Some("poly") },
    LayerInfo { layer: Layer::Licon, name: "licon1", gds: (66, 44), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Npc, name: "npc", gds: (95, 20), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Li1, name: "li1", gds: (67, 20), label: Some((67, 5)), pin: Some((67, 16)), magic: Some("locali") },
    LayerInfo { layer: Layer::Mcon, name: "mcon", gds: (67, 44), label: None, pin: None, magic: Some("viali") },
    LayerInfo { layer: Layer::Met1, name: "met1", gds: (68, 20), label: Some((68, 5)), pin: Some((68, 16)), magic: Some("metal1") },
    LayerInfo { layer: Layer::Via, name: "via", gds: (68, 44), label: None, pin: None, magic: Some("via1") },
    LayerInfo { layer: Layer::Met2, name: "met2", gds: (69, 20), label: Some((69, 5)), pin: Some((69, 16)), magic: Some("metal2") },
    LayerInfo { layer: Layer::Nsdm, name: "nsdm", gds: (93, 44), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Psdm, name: "psdm", gds: (94, 20), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Hvtp, name: "hvtp", gds: (78, 44), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::AreaIdStdCell, name: "areaid.standardc", gds: (81, 4), label: None, pin: None, magic: None },
    LayerInfo { layer: Layer::Boundary, name: "prBoundary", gds: (235, 4), label: None, pin: None, magic: None },
];

pub fn info(layer: Layer) -> &'static LayerInfo {
    LAYERS.iter().find(|l| l.layer == layer).expect("every layer has an entry")
}

pub fn by_name(name: &str) -> Option<Layer> {
    LAYERS.iter().find(|l| l.name == name).map(|l| l.layer)
}

/// the 2.72 um unithd row, as sky130_fd_sc_hd draws it
pub mod row {
    pub const HEIGHT: i64 = 2720;
    pub const SITE: i64 = 460;
    pub const RAIL_MET1_HALF: i64 = 240;
    pub const RAIL_LI_HALF: i64 = 85;
    pub const RAIL_MCON_PITCH: i64 = 460;
    pub const NWELL_Y0: i64 = 1305;
    pub const NWELL_Y1: i64 = 2910;
    pub const NWELL_SIDE: i64 = 190;
    pub const NSDM_Y0: i64 = -190;
    pub const NSDM_Y1: i64 = 1015;
    pub const PSDM_Y0: i64 = 1355;
    pub const PSDM_Y1: i64 = 2910;
    pub const HVTP_Y0: i64 = 1250;
    pub const HVTP_Y1: i64 = 2720;
    pub const PIN_X0: i64 = 230;
    pub const PIN_DX: i64 = 460;
    pub const PIN_Y0: i64 = 170;
    pub const PIN_DY: i64 = 340;
    /// nfet diffusion bottom and pfet diffusion top, as the kit's inverters place them
    pub const NDIFF_Y0: i64 = 235;
    pub const PDIFF_Y1: i64 = 2485;
    /// manufacturing grid
    pub const GRID: i64 = 5;
}
