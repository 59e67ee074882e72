use super::Layer;

/// what the internal check does with a rule; Derived rules are used by the generators only
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RuleKind {
    Width(Region),
    Space(Region),
    Separation(Region, Region),
    /// every side of each inner box
    Enclosure(Region, Region),
    /// two opposite sides of each inner box, the other pair held by the plain enclosure
    EnclosurePair(Region, Region),
    Exact(Region),
    Area(Region),
    Derived,
}

/// a drawn layer, or a boolean of drawn layers that a rule speaks of
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Region {
    Drawn(Layer),
    /// poly over diff
    Gate,
    /// poly not over diff
    FieldPoly,
    /// licon over poly
    PolyContact,
    /// licon over diff
    DiffContact,
    /// diff under nsdm or psdm
    Ndiff,
    Pdiff,
    /// diff or tap
    DiffTap,
    /// licon over tap
    TapContact,
    /// tap under nsdm or psdm
    Ntap,
    Ptap,
}

#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
    pub kind: RuleKind,
    pub about: &'static str,
}

use Layer::*;
use Region::*;
use RuleKind::*;

const fn r(name: &'static str, value: i64, kind: RuleKind, about: &'static str) -> Rule {
    Rule { name, value, kind, about }
}

/// values in nm (areas in nm2), under the SKY130 periphery rule names
pub const RULES: &[Rule] = &[
    r("x.1b", 5, Derived, "manufacturing grid"),
    r("nwell.1", 840, Width(Drawn(Nwell)), "nwell width"),
    r("nwell.2a", 1270, Space(Drawn(Nwell)), "nwell spacing"),
    r("difftap.1", 150, Width(DiffTap), "diff and tap width"),
    r("difftap.2", 420, Derived, "transistor width, nfet_01v8 and pfet"),
    r("difftap.2b", 360, Derived, "special_nfet_01v8 width under areaid.standardc"),
    r("difftap.3", 270, Space(DiffTap), "diff and tap spacing"),
    r("difftap.8", 180, Enclosure(Pdiff, Drawn(Nwell)), "nwell enclosure of p+ diff"),
    r("difftap.9", 340, Separation(Ndiff, Drawn(Nwell)), "n+ diff to nwell spacing"),
    r("difftap.10", 180, Enclosure(Ntap, Drawn(Nwell)), "nwell enclosure of n+ tap"),
    r("difftap.11", 130, Separation(Ptap, Drawn(Nwell)), "p+ tap to nwell spacing"),
    r("poly.1a", 150, Width(Drawn(Poly)), "poly width"),
    r("poly.2", 210, Space(Drawn(Poly)), "poly spacing"),
    r("poly.4", 75, Separation(FieldPoly, Drawn(Diff)), "field poly to diff spacing"),
    r("poly.7", 250, Derived, "diff extension past the gate"),
    r("poly.8", 130, Derived, "poly extension past diff"),
    r("licon.1", 170, Exact(Drawn(Licon)), "licon size"),
    r("licon.2", 170, Space(Drawn(Licon)), "licon spacing"),
    r("licon.4", 90, Separation(DiffContact, Drawn(Npc)), "diff licon to npc spacing"),
    r("licon.5a", 40, Enclosure(DiffContact, Drawn(Diff)), "diff enclosure of licon"),
    r("licon.5c", 60, EnclosurePair(DiffContact, Drawn(Diff)), "diff enclosure of licon on two opposite sides"),
    r("licon.7", 120, EnclosurePair(TapContact, Drawn(Tap)), "tap enclosure of licon on two opposite sides"),
    r("licon.8", 50, Enclosure(PolyContact, Drawn(Poly)), "poly enclosure of licon"),
    r("licon.8a", 80, EnclosurePair(PolyContact, Drawn(Poly)), "poly enclosure of licon on two opposite sides"),
    r("licon.9", 100, Enclosure(PolyContact, Drawn(Npc)), "npc enclosure of poly licon"),
    r("licon.11", 55, Separation(DiffContact, Gate), "diff licon to gate spacing"),
    r("licon.14", 190, Separation(PolyContact, Drawn(Diff)), "poly licon to diff spacing"),
    r("licon.9+psd.5a", 235, Separation(PolyContact, Pdiff), "poly licon to p+ diff spacing (licon.9 with psd.5a, as Magic's deck states it)"),
    r("npc.1", 270, Width(Drawn(Npc)), "npc width"),
    r("npc.2", 270, Space(Drawn(Npc)), "npc spacing"),
    r("npc.4", 90, Separation(Drawn(Npc), Gate), "npc to gate spacing"),
    r("nsd.1", 380, Width(Drawn(Nsdm)), "nsdm width"),
    r("nsd.2", 380, Space(Drawn(Nsdm)), "nsdm spacing"),
    r("nsd.5a", 125, Enclosure(Ndiff, Drawn(Nsdm)), "nsdm enclosure of diff"),
    r("nsd.5b", 125, Enclosure(Ntap, Drawn(Nsdm)), "nsdm enclosure of tap"),
    r("nsd.10b", 70110, Area(Ntap), "n+ tap area"),
    r("psd.1", 380, Width(Drawn(Psdm)), "psdm width"),
    r("psd.2", 380, Space(Drawn(Psdm)), "psdm spacing"),
    r("psd.5a", 125, Enclosure(Pdiff, Drawn(Psdm)), "psdm enclosure of diff"),
    r("psd.5b", 125, Enclosure(Ptap, Drawn(Psdm)), "psdm enclosure of tap"),
    r("psd.10b", 70110, Area(Ptap), "p+ tap area"),
    r("hvtp.1", 380, Width(Drawn(Hvtp)), "hvtp width"),
    r("hvtp.2", 380, Space(Drawn(Hvtp)), "hvtp spacing"),
    r("hvtp.4", 180, Derived, "hvtp enclosure of pfet_01v8_hvt gate"),
    r("li.1", 170, Width(Drawn(Li1)), "li1 width"),
    r("li.3", 170, Space(Drawn(Li1)), "li1 spacing"),
    r("li.5", 80, EnclosurePair(Drawn(Licon), Drawn(Li1)), "li1 enclosure of licon on two opposite sides"),
    r("li.6", 56100, Area(Drawn(Li1)), "li1 area"),
    r("ct.1", 170, Exact(Drawn(Mcon)), "mcon size"),
    r("ct.2", 190, Space(Drawn(Mcon)), "mcon spacing"),
    r("ct.4", 0, Enclosure(Drawn(Mcon), Drawn(Li1)), "li1 covers mcon"),
    r("m1.1", 140, Width(Drawn(Met1)), "met1 width"),
    r("m1.2", 140, Space(Drawn(Met1)), "met1 spacing"),
    r("m1.4", 30, Enclosure(Drawn(Mcon), Drawn(Met1)), "met1 enclosure of mcon"),
    r("m1.5", 60, EnclosurePair(Drawn(Mcon), Drawn(Met1)), "met1 enclosure of mcon on two opposite sides"),
    r("m1.6", 83000, Area(Drawn(Met1)), "met1 area"),
    r("via.1a", 150, Exact(Drawn(Via)), "via size"),
    r("via.2", 170, Space(Drawn(Via)), "via spacing"),
    r("via.4a", 55, Enclosure(Drawn(Via), Drawn(Met1)), "met1 enclosure of via"),
    r("via.5a", 85, EnclosurePair(Drawn(Via), Drawn(Met1)), "met1 enclosure of via on two opposite sides"),
    r("m2.1", 140, Width(Drawn(Met2)), "met2 width"),
    r("m2.2", 140, Space(Drawn(Met2)), "met2 spacing"),
    r("m2.4", 55, Enclosure(Drawn(Via), Drawn(Met2)), "met2 enclosure of via"),
    r("m2.5", 85, EnclosurePair(Drawn(Via), Drawn(Met2)), "met2 enclosure of via on two opposite sides"),
    r("m2.6", 67600, Area(Drawn(Met2)), "met2 area"),
];

/// a rule's value by name; an unknown name is a programming error
pub fn rule(name: &str) -> i64 {
    match RULES.iter().find(|r| r.name == name) {
        Some(r) => r.value,
        None => panic!("no rule named {name}"),
    }
}

pub fn find(name: &str) -> Option<&'static Rule> {
    RULES.iter().find(|r| r.name == name)
}
