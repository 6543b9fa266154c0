"""dun_tcam: measurement code of the tcam16x16 macro (storage-cell static noise margin)."""
