use std::fmt;

/// The sky130 layers that the kit draws, with their GDS numbers.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Hvtp,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Outline,
    /// Label purposes
    NwellLabel,
    SubstrateLabel,
    Li1Label,
    Met1Label,
    /// Pin purposes
    Li1Pin,
    Met1Pin,
}

impl Layer {
    pub const ALL: [Layer; 21] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Hvtp,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Outline,
        Layer::NwellLabel,
        Layer::SubstrateLabel,
        Layer::Li1Label,
        Layer::Met1Label,
        Layer::Li1Pin,
        Layer::Met1Pin,
    ];

    /// GDS layer and datatype.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvtp => (78, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Outline => (235, 4),
            Layer::NwellLabel => (64, 5),
            Layer::SubstrateLabel => (64, 59),
            Layer::Li1Label => (67, 5),
            Layer::Met1Label => (68, 5),
            Layer::Li1Pin => (67, 16),
            Layer::Met1Pin => (68, 16),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| l.gds() == (layer, datatype))
    }

    /// The name that LEF and the template use for a routing layer.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            _ => None,
        }
    }

    /// The kit's name of a drawing layer; None for label, pin and outline purposes.
    pub fn name(self) -> Option<&'static str> {
        let name = match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon",
            Layer::Npc => "npc",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvtp => "hvtp",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            _ => return None,
        };
        Some(name)
    }

    pub fn from_name(name: &str) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|layer| layer.name() == Some(name))
    }

    /// Label purpose that goes with a drawing layer, where the kit has one.
    pub fn label(self) -> Option<Layer> {
        match self {
            Layer::Li1 => Some(Layer::Li1Label),
            Layer::Met1 => Some(Layer::Met1Label),
            Layer::Nwell => Some(Layer::NwellLabel),
            _ => None,
        }
    }

    /// Pin purpose that goes with a drawing layer, where the kit has one.
    pub fn pin(self) -> Option<Layer> {
        match self {
            Layer::Li1 => Some(Layer::Li1Pin),
            Layer::Met1 => Some(Layer::Met1Pin),
            _ => None,
        }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let (layer, datatype) = self.gds();
        write!(f, "{self:?} ({layer}/{datatype})")
    }
}
