# latskew measurement code
