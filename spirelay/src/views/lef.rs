//! LEF abstract of a drawn cell: its size, pins on their own metal and the rest as obstruction.

use crate::technology;
use crate::views::gds::{Drawing, Rect};
use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort,
    LefShape, LefUnits,
};

fn microns(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(microns(rect.x0), microns(rect.y0)), LefPoint::new(microns(rect.x1), microns(rect.y1))))
}

fn geometries(metal: &str, rect_on: &Rect) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: metal.to_string(), geometries: vec![rect(rect_on)], ..Default::default() }
}

pub fn abstract_of(drawing: &Drawing) -> Result<LefLibrary, String> {
    let bounds = drawing.bounding_box().ok_or_else(|| format!("{}: nothing is drawn", drawing.name))?;
    if (bounds.x0, bounds.y0) != (0, 0) {
        return Err(format!("{}: the drawing must start at the origin", drawing.name));
    }
    let pins = drawing
        .pins
        .iter()
        .map(|pin| LefPin {
            name: pin.net.clone(),
            ports: vec![LefPort { class: None, layers: vec![geometries(pin.metal, &pin.rect)] }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(if pin.net == "GND" { LefPinUse::Ground } else { LefPinUse::Analog }),
            ..Default::default()
        })
        .collect();
    let obs = drawing.obstructions.iter().map(|(metal, rect_on)| geometries(metal, rect_on)).collect();
    let cell = LefMacro {
        name: drawing.name.clone(),
        pins,
        obs,
        class: Some(LefMacroClass::Block { tp: None }),
        origin: Some(LefPoint::new(microns(0), microns(0))),
        size: Some((microns(bounds.width()), microns(bounds.height()))),
        ..Default::default()
    };
    Ok(LefLibrary {
        macros: vec![cell],
        version: Some(LefDecimal::new(58, 1)),
        units: Some(LefUnits { database_microns: Some(LefDbuPerMicron(technology::DBU_PER_UM as u32)), ..Default::default() }),
        ..Default::default()
    })
}

pub fn write(drawing: &Drawing) -> Result<String, String> {
    abstract_of(drawing)?.to_string().map_err(|error| format!("{}: LEF: {error:?}", drawing.name))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn abstract_holds_size_and_pins() {
        let mut drawing = Drawing::new("cell");
        drawing.rect(technology::METAL1, Rect::um(0.0, 0.0, 12.5, 8.0));
        drawing.pins.push(crate::views::gds::Pin { net: "GND".to_string(), metal: technology::LEF_METAL1, rect: Rect::um(0.0, 0.0, 12.5, 8.0) });
        let text = write(&drawing).unwrap();
        assert!(text.contains("SIZE 12.500 BY 8.000"), "{text}");
        assert!(text.contains("PIN GND"), "{text}");
        assert!(text.contains("LAYER Metal1"), "{text}");
    }

    #[test]
    fn drawing_off_the_origin_is_refused() {
        let mut drawing = Drawing::new("cell");
        drawing.rect(technology::METAL1, Rect::um(1.0, 0.0, 2.0, 1.0));
        assert!(write(&drawing).is_err());
        assert!(write(&Drawing::new("empty")).is_err());
    }
}
